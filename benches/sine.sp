* VIBFA sine: coherent 17/128 fs sine at -0.5 dBFS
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

* bin 17 of 128 (26.5625 MHz), 30.2 LSB peak, 17 degrees
* The record holds 144 codes. VALID comes with the thirteenth, 12 clocks after
* the PD pulse, and the spectrum takes the last 128.
.param sine_bin=17
Vx x 0 SIN(32 30.21 {sine_bin*1.5625meg} 0 0 17)

.control
save v(clk) v(pd) v(x) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
* ngspice cuts trtol from 7 to 1 in any deck with an XSPICE device, which
* doubled the time points here.
set xtrtol=7
tran 0.5n 730n
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(pd) v(x) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.endc
.end
