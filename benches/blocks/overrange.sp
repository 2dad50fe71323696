* VIBFA over-range: DC steps out to 1.5 times full scale
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 dvdd=1.2
.param encoder_delay=0.5n
.include ../../spice/vibfa_core.sp
.include ../fixture.inc
* logic top with CAL held high: zero correction, no calibration
.include ../logic.inc

.option klu

* clock and power-down as in the convert bench
Vclk clk_src 0 PULSE(0 {dvdd} 2.5n 50p 50p 2.45n 5n)
Rclk clk_src clk 50
Vpd pd_src 0 PWL(0 0 0.2n 0 0.25n {dvdd} 0.5n {dvdd} 0.55n 0)
Rpd pd_src pd 50

* steps below and above the range, 4 clocks each after a 40 ns lead-in
* x = -16 and 80 put 1.5 times the full-scale difference on the input pins.
Vx x 0 PWL(0 -16 40n -16 40.1n -12 60n -12 60.1n -8 80n -8 80.1n -4 100n -4 100.1n -2
+ 120n -2 120.1n -0.5 140n -0.5 140.1n 64.5 160n 64.5 160.1n 66 180n 66 180.1n 68
+ 200n 68 200.1n 72 220n 72 220.1n 76 240n 76 240.1n 80 260n 80)

.control
save v(clk) v(pd) v(x) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
set xtrtol=7
tran 0.5n 260n
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(pd) v(x) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
