* VIBFA front-end wake-up: the fine signals after power-down release, DC input
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 dvdd=1.2
.include ../../spice/vibfa_frontend.sp
.include ../frontend.inc

* KLU gives the same results here in a fraction of the time
.option klu

* PD released at 20 ns, 50 ps edge through 50 Ohm
Vpd pd_src 0 PWL(0 {dvdd} 20n {dvdd} 20.05n 0)
Rpd pd_src pd 50

* DC input in the middle of code 40, as in the wake bench
Vx x 0 40.5

.control
save v(pd) v(finep0) v(finep1) v(finep2) v(finep3) v(finep4) v(finep5) v(finep6)
+ v(finep7) v(finep8) v(finep9) v(finep10) v(finep11) v(finen0) v(finen1) v(finen2)
+ v(finen3) v(finen4) v(finen5) v(finen6) v(finen7) v(finen8) v(finen9) v(finen10) v(finen11)
tran 0.2n 220n
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(pd) v(finep0) v(finep1) v(finep2) v(finep3) v(finep4) v(finep5) v(finep6)
+ v(finep7) v(finep8) v(finep9) v(finep10) v(finep11) v(finen0) v(finen1) v(finen2)
+ v(finen3) v(finen4) v(finen5) v(finen6) v(finen7) v(finen8) v(finen9) v(finen10) v(finen11)
.endc
.end
