* VIBFA front-end bandwidth: input to preamp outputs and fine signals, CLK low
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 dvdd=1.2
.include ../../spice/vibfa_core.sp
.include ../fixture.inc

* KLU gives the same results here in a fraction of the time
.option klu

* clock held low, converter on
* The comparators load the fine and coarse nodes with their precharge-phase
* input capacitance, which is what the front end drives while it tracks.
Vclk clk 0 0
Vpd pd 0 0
Vx x 0 DC 32.5 AC 1

* Differential gain of each preamp or fine signal, and its -3 dB frequency
* The gain at the first frequency is the reference, so the sweep must start well
* below every pole.
.control
save v(xcore.xfront.pre_p0) v(xcore.xfront.pre_n0) v(xcore.xfront.pre_p1) v(xcore.xfront.pre_n1)
+ v(xcore.xfront.pre_p8) v(xcore.xfront.pre_n8) v(xcore.xfront.pre_p9) v(xcore.xfront.pre_n9)
+ v(xcore.finep2) v(xcore.finen2) v(xcore.finep3) v(xcore.finen3)
+ v(xcore.finep8) v(xcore.finen8) v(xcore.finep9) v(xcore.finen9)
+ v(xcore.xfine8.prep) v(xcore.xfine8.pren) v(xcore.xfine9.prep) v(xcore.xfine9.pren)

* mid-scale, x = 32.5: preamps 8 and 9, fine signals 8 and 9 nearest
ac dec 50 1meg 20g
let gain = db(v(xcore.xfront.pre_p8) - v(xcore.xfront.pre_n8))
let level = gain[0] - 3
meas ac preamp8_mid_hz when gain = $&level fall = 1
let gain = db(v(xcore.xfront.pre_p9) - v(xcore.xfront.pre_n9))
let level = gain[0] - 3
meas ac preamp9_mid_hz when gain = $&level fall = 1
let gain = db(v(xcore.finep8) - v(xcore.finen8))
let level = gain[0] - 3
meas ac fine8_mid_hz when gain = $&level fall = 1
let gain = db(v(xcore.finep9) - v(xcore.finen9))
let level = gain[0] - 3
meas ac fine9_mid_hz when gain = $&level fall = 1
let gain = db(v(xcore.xfine8.prep) - v(xcore.xfine8.pren))
let level = gain[0] - 3
meas ac comparator8_mid_hz when gain = $&level fall = 1
let gain = db(v(xcore.xfine9.prep) - v(xcore.xfine9.pren))
let level = gain[0] - 3
meas ac comparator9_mid_hz when gain = $&level fall = 1

* near the low end, x = 2.5: preamps 0 and 1, fine signals 2 and 3 nearest
alter Vx dc = 2.5
ac dec 50 1meg 20g
let gain = db(v(xcore.xfront.pre_p0) - v(xcore.xfront.pre_n0))
let level = gain[0] - 3
meas ac preamp0_end_hz when gain = $&level fall = 1
let gain = db(v(xcore.xfront.pre_p1) - v(xcore.xfront.pre_n1))
let level = gain[0] - 3
meas ac preamp1_end_hz when gain = $&level fall = 1
let gain = db(v(xcore.finep2) - v(xcore.finen2))
let level = gain[0] - 3
meas ac fine2_end_hz when gain = $&level fall = 1
let gain = db(v(xcore.finep3) - v(xcore.finen3))
let level = gain[0] - 3
meas ac fine3_end_hz when gain = $&level fall = 1

.endc
.end
