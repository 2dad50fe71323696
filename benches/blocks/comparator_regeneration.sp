* VIBFA comparator regeneration: delay from the CLK pin at 1 mV and 10 mV in
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 dvdd=1.2
.include ../../spice/vibfa_bias.sp
.include ../../spice/vibfa_clock.sp
.include ../../spice/vibfa_comparator.sp
.param rsrc=800

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vibias_sup ibias_sup 0 {vdd}
Iibias_ref ibias_gate 0 100u
XMibias_diode ibias_gate ibias_gate ibias_sup ibias_sup sg13_lv_pmos w=20u l=2u ng=2
XMibias_out ibias ibias_gate ibias_sup ibias_sup sg13_lv_pmos w=20u l=2u ng=2
Xbias ibias pd pdb bias_pre bias_fold avdd 0 vibfa_bias
Vpd pd 0 0

* common modes of the core at x = 32, from the noise bench's operating point
*   corner        fine      coarse
*   typical       0.974 V   1.165 V
*   slow_cold     0.859 V   1.046 V
*   fast_hot      1.096 V   1.284 V
*   ff_lowv_hot   0.879 V   1.048 V
* slow_cold and ff_lowv_hot share 1.08 V, so the temperature tells them apart.
* Other corners take the row of their supply (at 1.08 V, of the nearer temperature).
Bcm_fine cm_fine 0 V = {vdd} < 1.1 ? (temper < 30 ? 0.859 : 0.879) : ({vdd} > 1.25 ? 1.096 : 0.974)
Bcm_coarse cm_coarse 0 V = {vdd} < 1.1 ? (temper < 30 ? 1.046 : 1.048) : ({vdd} > 1.25 ? 1.284 : 1.165)

* clock buffer with the other 16 clock inputs lumped
Vclk clk_src 0 pulse(0 {dvdd} 2.475n 50p 50p 2.45n 5n)
Rclk clk_src clk 50
Xclock clk dvdd clkc dvdd 0 vibfa_clock
Cclk_load clkc 0 {100f + 16*15f}

* 1 mV and 10 mV with the sign flipping, changed early in reset
* The samples at 17.5 and 22.5 ns take 1 mV, those at 27.5 and 32.5 ns 10 mV.
Vin id 0 pwl(0 -1m 15.5n -1m 15.52n 1m 20.5n 1m 20.52n -1m 25.5n -1m 25.52n 10m 30.5n 10m 30.52n -10m)
Einp inp_src cm_fine id 0 0.5
Einn inn_src cm_fine id 0 -0.5
Rinp inp_src inp {rsrc}
Rinn inn_src inn {rsrc}
Xdut inp inn clkc bias_fold pd pdb outp outn avdd dvdd 0 vibfa_comparator
Cw_outp outp 0 40f
Cw_outn outn 0 40f

* each figure is the slower of the two edges
.meas tran up1_s trig v(clk) val={dvdd/2} td=16n rise=1 targ v(outp) val={dvdd/2} td=16n rise=1
.meas tran down1_s trig v(clk) val={dvdd/2} td=21n rise=1 targ v(outp) val={dvdd/2} td=21n fall=1
.meas tran up10_s trig v(clk) val={dvdd/2} td=26n rise=1 targ v(outp) val={dvdd/2} td=26n rise=1
.meas tran down10_s trig v(clk) val={dvdd/2} td=31n rise=1 targ v(outp) val={dvdd/2} td=31n fall=1
.meas tran delay_1mv_ns param='max(up1_s, down1_s)*1e9'
.meas tran delay_10mv_ns param='max(up10_s, down10_s)*1e9'

.tran 5p 40n
.end
