* Comparator offset benches: supplies, bias, clock buffer, common modes and the comparator with its source
.include ../../spice/vibfa_bias.sp
.include ../../spice/vibfa_clock.sp
.include ../../spice/vibfa_comparator.sp
.param rsrc=800

* KLU gives the same results here in a fraction of the time
.option klu

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vibias_sup ibias_sup 0 {vdd}
Iibias_ref ibias_gate 0 100u
XMibias_diode ibias_gate ibias_gate ibias_sup ibias_sup sg13_lv_pmos w=20u l=2u ng=2
XMibias_out ibias ibias_gate ibias_sup ibias_sup sg13_lv_pmos w=20u l=2u ng=2
Xbias ibias pd pdb bias_pre bias_fold avdd 0 vibfa_bias
Vpd pd 0 0

* one clock buffer for all the bench's comparators, with the spine wire
* With 40 clock inputs against the row's 17 its rising edge takes 0.21 ns
* against 0.11 ns in the clock_buffer bench at typical. The first gain stage
* sets most of the offset, so the StrongARM's share that the edge moves is
* small.
Vclk clk_src 0 pulse(0 {dvdd} 0.475n 50p 50p 2.45n 5n)
Rclk clk_src clk 50
Xclock clk pdb clkc dvdd 0 vibfa_clock
Cw_clkc clkc 0 100f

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

.subckt offset_comparator inp_src inn_src clk bias pd pdb avdd dvdd outp
Rinp inp_src inp {rsrc}
Rinn inn_src inn {rsrc}
Xcomparator inp inn clk bias pd pdb outp outn avdd dvdd 0 vibfa_comparator
Cw_outp outp 0 40f
.ends offset_comparator
