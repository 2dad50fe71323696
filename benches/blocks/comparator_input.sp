* VIBFA comparator input: kickback on 800 Ohm and input capacitance
.param vid=1m
.include ../../spice/vibfa_bias.sp
.include ../../spice/vibfa_clock.sp
.include ../../spice/vibfa_comparator.sp
.param vcm = {vdd < 1.1 ? 0.92 : (vdd > 1.25 ? 1.075 : 0.96)}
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

* clock buffer with the other clock inputs lumped, as in the offset bench
Vclk clk_src 0 pulse(0 {dvdd} 2.475n 50p 50p 2.45n 5n)
Rclk clk_src clk 50
Xclock clk dvdd clkc dvdd 0 vibfa_clock
Cclk_load clkc 0 {100f + 16*cclk}

* kickback: 1 mV held through 800 Ohm on each side
Vkp kick_srcp 0 {vcm + vid/2}
Vkn kick_srcn 0 {vcm - vid/2}
Rkp kick_srcp kickp {rsrc}
Rkn kick_srcn kickn {rsrc}
Xkick kickp kickn clkc bias_fold pd pdb kick_outp kick_outn avdd dvdd 0 vibfa_comparator
Ckick_outp kick_outp 0 40f

* capacitance: differential AC at 100 MHz on two more comparators, one held
* in reset and one held in evaluation (the 1 mV input decides its state)
Vrp res_srcp 0 dc {vcm + vid/2} ac 0.5
Vrn res_srcn 0 dc {vcm - vid/2} ac -0.5
Xreset res_srcp res_srcn 0 bias_fold pd pdb res_outp res_outn avdd dvdd 0 vibfa_comparator
Cres_outp res_outp 0 40f
Vep eva_srcp 0 dc {vcm + vid/2} ac 0.5
Ven eva_srcn 0 dc {vcm - vid/2} ac -0.5
Xeval eva_srcp eva_srcn dvdd bias_fold pd pdb eva_outp eva_outn avdd dvdd 0 vibfa_comparator
Ceva_outp eva_outp 0 40f

* peak disturbance of each input and of the difference, over two samples
Ekickd kickd 0 kickp kickn 1
.meas tran kickp_max_v max v(kickp) from=10n to=20n
.meas tran kickp_min_v min v(kickp) from=10n to=20n
.meas tran kickd_max_v max v(kickd) from=10n to=20n
.meas tran kickd_min_v min v(kickd) from=10n to=20n
.meas tran kick_mv param='max(abs(kickp_max_v - vcm - vid/2), abs(kickp_min_v - vcm - vid/2))*1e3'
.meas tran kick_diff_mv param='max(abs(kickd_max_v - vid), abs(kickd_min_v - vid))*1e3'
.meas tran kickd_edge_v find v(kickd) when v(clkc)={dvdd/2} rise=4
.meas tran kick_at_edge_mv param='(kickd_edge_v - vid)*1e3'

.control
tran 5p 20n
ac lin 1 100meg 100meg
let cin_reset_ff = -imag(i(Vrp)) / (2 * pi * 100e6 * 0.5) * 1e15
let cin_eval_ff = -imag(i(Vep)) / (2 * pi * 100e6 * 0.5) * 1e15
print cin_reset_ff cin_eval_ff
.endc
.end
