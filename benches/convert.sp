* VIBFA convert: mid-code DC steps across the range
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

* steps at c + 0.5, 4 clocks each after a 40 ns lead-in
* Every fold is visited, with both ends and both sides of each coarse threshold.
Vx x 0 PWL(0 0.5 40n 0.5 40.1n 1.5 60n 1.5 60.1n 5.5 80n 5.5 80.1n 11.5 100n 11.5
+ 100.1n 12.5 120n 12.5 120.1n 13.5 140n 13.5 140.1n 17.5 160n 17.5 160.1n 23.5 180n 23.5
+ 180.1n 24.5 200n 24.5 200.1n 30.5 220n 30.5 220.1n 31.5 240n 31.5 240.1n 32.5 260n 32.5
+ 260.1n 35.5 280n 35.5 280.1n 36.5 300n 36.5 300.1n 41.5 320n 41.5 320.1n 47.5 340n 47.5
+ 340.1n 48.5 360n 48.5 360.1n 53.5 380n 53.5 380.1n 59.5 400n 59.5 400.1n 60.5 420n 60.5
+ 420.1n 61.5 440n 61.5 440.1n 62.5 460n 62.5 460.1n 63.5 480n 63.5)

* IBIAS pin voltage while converting, for the current source's compliance
.meas tran ibias_pin_v avg v(ibias) from=40n to=480n

.control
save v(clk) v(pd) v(x) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ibias)
* ngspice cuts trtol from 7 to 1 in any deck with an XSPICE device, which
* doubled the time points here.
set xtrtol=7
tran 0.5n 480n
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(pd) v(x) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
