* VIBFA ramp: x from -0.5 to 64.5 over 256 clocks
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

* clock and power-down, 50 ps edges through 50 Ohm
* A 0.3 ns PD pulse at the start clears the encoder's registers. Start-up from
* a long power-down is the wake bench's case.
Vclk clk_src 0 PULSE(0 {dvdd} 2.5n 50p 50p 2.45n 5n)
Rclk clk_src clk 50
Vpd pd_src 0 PWL(0 0 0.2n 0 0.25n {dvdd} 0.5n {dvdd} 0.55n 0)
Rpd pd_src pd 50

* ramp after two clocks at -0.5 LSB
Vx x 0 PWL(0 -0.5 10n -0.5 1290n 64.5)

.control
save v(clk) v(pd) v(x) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
* ngspice cuts trtol from 7 to 1 in any deck with an XSPICE device, which
* doubled the time points here.
set xtrtol=7
* The largest step must not exceed encoder_delay. A longer step could end
* past a code change by more than the delay, and d_cosim would then cut it
* back behind Icarus, which stops the run with a time reversal.
tran 0.5n 1305n 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(pd) v(x) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
