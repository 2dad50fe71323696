* VIBFA comparator offset by a binary search on the input, one mismatch draw a run
.param vid=0
.include ../../spice/vibfa_bias.sp
.include ../../spice/vibfa_clock.sp
.include ../../spice/vibfa_comparator.sp
.param vcm = {vdd < 1.1 ? 0.92 : (vdd > 1.25 ? 1.075 : 0.96)}
.param rsrc=800

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vibias_sup ibias_sup 0 {vdd}
Iibias_ref ibias_gate 0 100u
XMibias_diode ibias_gate ibias_gate ibias_sup ibias_sup sg13_lv_pmos w=20u l=2u ng=2
XMibias_out ibias ibias_gate ibias_sup ibias_sup sg13_lv_pmos w=20u l=2u ng=2
Xbias ibias pd pdb bias_pre bias_fold avdd 0 vibfa_bias
Vpd pd 0 0

* clock buffer with the other 16 clock inputs lumped
* The lumped load is the other comparators' clock pins and the spine wire,
* so the edge is close to the one in the core.
Vclk clk_src 0 pulse(0 {dvdd} 2.475n 50p 50p 2.45n 5n)
Rclk clk_src clk 50
Xclock clk dvdd clkc dvdd 0 vibfa_clock
Cclk_load clkc 0 {100f + 16*cclk}
* 15 fF a clock pin is an estimate from the clocked gate areas
.param cclk=15f

Vinp inp_src 0 {vcm + vid/2}
Vinn inn_src 0 {vcm - vid/2}
Rinp inp_src inp {rsrc}
Rinn inn_src inn {rsrc}
Xdut inp inn clkc bias_fold pd pdb outp outn avdd dvdd 0 vibfa_comparator
Cw_outp outp 0 40f

* Fourteen halvings of +-32 mV leave 4 uV. Each step runs two samples and
* reads the second, so the latch holds a decision taken at this input.
.control
let low = -32e-3
let high = 32e-3
let step = 0
while step < 14
  let mid = (low + high) / 2
  alterparam vid = $&mid
  reset
  tran 10p 12n
  meas tran decision_v find v(outp) at=11.9n
  meas tran rail_v find v(dvdd) at=11.9n
  if decision_v > rail_v / 2
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let offset_mv = 1e3 * (low + high) / 2
print offset_mv
.endc
.end
