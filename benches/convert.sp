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
* clock_high sets the duty cycle (make duty-cycle)
.param clock_high=2.45n
Vclk clk_src 0 PULSE(0 {dvdd} 2.5n 50p 50p {clock_high} 5n)
Rclk clk_src clk 50
Vpd pd_src 0 PWL(0 0 0.2n 0 0.25n {dvdd} 0.5n {dvdd} 0.55n 0)
Rpd pd_src pd 50

* steps at c + 0.5, 3 clocks each after the first
* Every fold is visited, with both ends and both sides of each coarse threshold.
* The first sample after a step is still settling and is not judged, so each step
* gives two judged samples. The last one is read one clock after the final step.
Vx x 0 PWL(0 0.5 15n 0.5 15.1n 1.5 30n 1.5 30.1n 5.5 45n 5.5 45.1n 11.5 60n 11.5 60.1n 12.5 75n 12.5
+ 75.1n 13.5 90n 13.5 90.1n 17.5 105n 17.5 105.1n 23.5 120n 23.5 120.1n 24.5 135n 24.5
+ 135.1n 30.5 150n 30.5 150.1n 31.5 165n 31.5 165.1n 32.5 180n 32.5 180.1n 35.5 195n 35.5
+ 195.1n 36.5 210n 36.5 210.1n 41.5 225n 41.5 225.1n 47.5 240n 47.5 240.1n 48.5 255n 48.5
+ 255.1n 53.5 270n 53.5 270.1n 59.5 285n 59.5 285.1n 60.5 300n 60.5 300.1n 61.5 315n 61.5
+ 315.1n 62.5 330n 62.5 330.1n 63.5 345n 63.5)

* IBIAS pin voltage while converting, for the current source's compliance
.meas tran ibias_pin_v avg v(ibias) from=15n to=345n

.control
save v(clk) v(pd) v(x) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(ibias)
* ngspice cuts trtol from 7 to 1 in any deck with an XSPICE device, which
* doubled the time points here.
set xtrtol=7
tran 0.5n 350n
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(pd) v(x) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
