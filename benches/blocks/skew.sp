* VIBFA coarse-to-fine skew: fs/8 sine, CLK low
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 dvdd=1.2
.include ../../spice/vibfa_core.sp
.include ../fixture.inc

* clock held low, converter on
* A running clock would add the comparators' kickback to the zero crossings.
Vclk clk 0 0
Vpd pd 0 0

* the sine bench's 26.5625 MHz at 30.2 LSB peak, after 5 ns at mid-scale
* One period crosses every coarse threshold (x = 12 k) in both directions.
Vx x 0 SIN(32 30.21 26.5625meg 5n 0 0)

* Coarse channel k and fine signal 0 both cross zero at x = 12 k, so the
* post script pairs each coarse crossing with the nearest fine 0 crossing.
.control
save v(x) v(xcore.coarsep1) v(xcore.coarsen1) v(xcore.coarsep2) v(xcore.coarsen2)
+ v(xcore.coarsep3) v(xcore.coarsen3) v(xcore.coarsep4) v(xcore.coarsen4)
+ v(xcore.coarsep5) v(xcore.coarsen5) v(xcore.finep0) v(xcore.finen0)
tran 2p 45n 0 5p
let coarse_channel1 = v(xcore.coarsep1) - v(xcore.coarsen1)
let coarse_channel2 = v(xcore.coarsep2) - v(xcore.coarsen2)
let coarse_channel3 = v(xcore.coarsep3) - v(xcore.coarsen3)
let coarse_channel4 = v(xcore.coarsep4) - v(xcore.coarsen4)
let coarse_channel5 = v(xcore.coarsep5) - v(xcore.coarsen5)
let fine_signal0 = v(xcore.finep0) - v(xcore.finen0)
set wr_singlescale
set wr_vecnames
wrdata skew.txt v(x) coarse_channel1 coarse_channel2 coarse_channel3 coarse_channel4 coarse_channel5 fine_signal0
.endc
.end
