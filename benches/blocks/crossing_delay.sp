* VIBFA crossing delays: a fast ramp of x through the front end and the comparators' gain stages
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 dvdd=1.2
.param slope=10
.include ../../spice/vibfa_core.sp
.include ../fixture.inc
.option klu

* clock held low, converter on, as in the bandwidth bench
Vclk clk 0 0
Vpd pd 0 0

* x rests at -2 for 10 ns, then rises at slope LSB/ns to 66
Vx x 0 PWL(0 -2 10n -2 {10n + 68n/slope} 66)

.control
save v(x)
+ v(xcore.xfine0.prep) v(xcore.xfine0.pren) v(xcore.xfine1.prep) v(xcore.xfine1.pren) v(xcore.xfine2.prep) v(xcore.xfine2.pren) v(xcore.xfine3.prep) v(xcore.xfine3.pren)
+ v(xcore.xfine4.prep) v(xcore.xfine4.pren) v(xcore.xfine5.prep) v(xcore.xfine5.pren) v(xcore.xfine6.prep) v(xcore.xfine6.pren) v(xcore.xfine7.prep) v(xcore.xfine7.pren)
+ v(xcore.xfine8.prep) v(xcore.xfine8.pren) v(xcore.xfine9.prep) v(xcore.xfine9.pren) v(xcore.xfine10.prep) v(xcore.xfine10.pren) v(xcore.xfine11.prep) v(xcore.xfine11.pren)
+ v(xcore.xcoarse1.prep) v(xcore.xcoarse1.pren) v(xcore.xcoarse2.prep) v(xcore.xcoarse2.pren) v(xcore.xcoarse3.prep) v(xcore.xcoarse3.pren) v(xcore.xcoarse4.prep) v(xcore.xcoarse4.pren)
+ v(xcore.xcoarse5.prep) v(xcore.xcoarse5.pren)
tran 5p 20n
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(x)
+ v(xcore.xfine0.prep) v(xcore.xfine0.pren) v(xcore.xfine1.prep) v(xcore.xfine1.pren) v(xcore.xfine2.prep) v(xcore.xfine2.pren) v(xcore.xfine3.prep) v(xcore.xfine3.pren)
+ v(xcore.xfine4.prep) v(xcore.xfine4.pren) v(xcore.xfine5.prep) v(xcore.xfine5.pren) v(xcore.xfine6.prep) v(xcore.xfine6.pren) v(xcore.xfine7.prep) v(xcore.xfine7.pren)
+ v(xcore.xfine8.prep) v(xcore.xfine8.pren) v(xcore.xfine9.prep) v(xcore.xfine9.pren) v(xcore.xfine10.prep) v(xcore.xfine10.pren) v(xcore.xfine11.prep) v(xcore.xfine11.pren)
+ v(xcore.xcoarse1.prep) v(xcore.xcoarse1.pren) v(xcore.xcoarse2.prep) v(xcore.xcoarse2.pren) v(xcore.xcoarse3.prep) v(xcore.xcoarse3.pren) v(xcore.xcoarse4.prep) v(xcore.xcoarse4.pren)
+ v(xcore.xcoarse5.prep) v(xcore.xcoarse5.pren)
.endc
.end
