* VIBFA comparator input: kickback on 800 Ohm and input capacitance
.param vid=1m
.include ../../spice/vibfa_bias.sp
.include ../../spice/vibfa_clock.sp
.include ../../spice/vibfa_comparator.sp
* 15 fF a clock pin is an estimate from the clocked gate areas
.param rsrc=800 cclk=15f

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

* clock buffer with the other clock inputs lumped
Vclk clk_src 0 pulse(0 {dvdd} 2.475n 50p 50p 2.45n 5n)
Rclk clk_src clk 50
Xclock clk dvdd clkc dvdd 0 vibfa_clock
Cclk_load clkc 0 {100f + 15*cclk}

* kickback: 1 mV held through 800 Ohm on each side, fine and coarse
Vkp kick_srcp cm_fine {vid/2}
Vkn kick_srcn cm_fine {-vid/2}
Rkp kick_srcp kickp {rsrc}
Rkn kick_srcn kickn {rsrc}
Xkick kickp kickn clkc bias_fold pd pdb kick_outp kick_outn avdd dvdd 0 vibfa_comparator
Ckick_outp kick_outp 0 40f
Vckp coarse_kick_srcp cm_coarse {vid/2}
Vckn coarse_kick_srcn cm_coarse {-vid/2}
Rckp coarse_kick_srcp coarse_kickp {rsrc}
Rckn coarse_kick_srcn coarse_kickn {rsrc}
Xcoarse_kick coarse_kickp coarse_kickn clkc bias_fold pd pdb coarse_kick_outp coarse_kick_outn avdd dvdd 0 vibfa_comparator
Ccoarse_kick_outp coarse_kick_outp 0 40f

* capacitance: differential AC at 100 MHz on two more comparators, one held
* in reset and one held in evaluation (the 1 mV input decides its state)
Vrp res_srcp cm_fine dc {vid/2} ac 0.5
Vrn res_srcn cm_fine dc {-vid/2} ac -0.5
Xreset res_srcp res_srcn 0 bias_fold pd pdb res_outp res_outn avdd dvdd 0 vibfa_comparator
Cres_outp res_outp 0 40f
Vep eva_srcp cm_fine dc {vid/2} ac 0.5
Ven eva_srcn cm_fine dc {-vid/2} ac -0.5
Xeval eva_srcp eva_srcn dvdd bias_fold pd pdb eva_outp eva_outn avdd dvdd 0 vibfa_comparator
Ceva_outp eva_outp 0 40f
Vcep coarse_eva_srcp cm_coarse dc {vid/2} ac 0.5
Vcen coarse_eva_srcn cm_coarse dc {-vid/2} ac -0.5
Xcoarse_eval coarse_eva_srcp coarse_eva_srcn dvdd bias_fold pd pdb coarse_eva_outp coarse_eva_outn avdd dvdd 0 vibfa_comparator
Ccoarse_eva_outp coarse_eva_outp 0 40f

* peak disturbance of each input and of the difference, over two samples
Ekickd kickd 0 kickp kickn 1
Ekick_rel kick_rel 0 kickp kick_srcp 1
.meas tran kickp_max_v max v(kick_rel) from=10n to=20n
.meas tran kickp_min_v min v(kick_rel) from=10n to=20n
.meas tran kickd_max_v max v(kickd) from=10n to=20n
.meas tran kickd_min_v min v(kickd) from=10n to=20n
.meas tran kick_mv param='max(abs(kickp_max_v), abs(kickp_min_v))*1e3'
.meas tran kick_diff_mv param='max(abs(kickd_max_v - vid), abs(kickd_min_v - vid))*1e3'
.meas tran kickd_edge_v find v(kickd) when v(clkc)={dvdd/2} rise=4
.meas tran kick_at_edge_mv param='(kickd_edge_v - vid)*1e3'
Ecoarse_kick_rel coarse_kick_rel 0 coarse_kickp coarse_kick_srcp 1
.meas tran coarse_kickp_max_v max v(coarse_kick_rel) from=10n to=20n
.meas tran coarse_kickp_min_v min v(coarse_kick_rel) from=10n to=20n
.meas tran coarse_kick_mv param='max(abs(coarse_kickp_max_v), abs(coarse_kickp_min_v))*1e3'

.control
tran 5p 20n
ac lin 1 100meg 100meg
let cin_reset_ff = -imag(i(Vrp)) / (2 * pi * 100e6 * 0.5) * 1e15
let cin_eval_ff = -imag(i(Vep)) / (2 * pi * 100e6 * 0.5) * 1e15
let coarse_cin_eval_ff = -imag(i(Vcep)) / (2 * pi * 100e6 * 0.5) * 1e15
print cin_reset_ff cin_eval_ff coarse_cin_eval_ff
.endc
.end
