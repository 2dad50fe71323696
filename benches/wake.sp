* VIBFA wake: power-down release with the clock running
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 dvdd=1.2
.param encoder_delay=0.5n
.include ../spice/vibfa_core.sp
.include fixture.inc
* logic top with CAL held high: zero correction, no calibration
.include logic.inc

* KLU is faster on this circuit, and stays out of any .noise deck, which it breaks
.option klu

* clock, and PD released at 22.5 ns
* The operating point is taken with PD high, so the run starts from a long
* power-down. The synchroniser registers PD on the falling CLK edges (20.025 and
* 25.025 ns), so the release is placed half-way between them, clear of both.
Vclk clk_src 0 PULSE(0 {dvdd} 2.5n 50p 50p 2.45n 5n)
Rclk clk_src clk 50
Vpd pd_src 0 PWL(0 {dvdd} 22.475n {dvdd} 22.525n 0)
Rpd pd_src pd 50

* DC input in the middle of code 40
Vx x 0 40.5

* Gear integration for this bench
* It stopped with "timestep too small" at slow_cold without it, while the
* comparators were still clocked in power-down and regenerated from exact
* balance. The clock buffer now holds them in precharge there; Gear stays.
.option method=gear

.control
save v(clk) v(pd) v(x) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(xcore.xfront.bias_pre) v(xcore.bias_fold)
* ngspice cuts trtol from 7 to 1 in any deck with an XSPICE device. The largest
* step must not exceed encoder_delay, as in the ramp bench.
set xtrtol=7
tran 0.5n 220n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(pd) v(x) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
wrdata bias.txt v(pd) v(xcore.xfront.bias_pre) v(xcore.bias_fold)
.endc
.end
