* comparator offset by a slow input staircase, slow_cold with mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.temp -20
* one run a seed, 1 to 20
.option seed=1
.param vdd=1.08 vcm=0.75 rsrc=2k vstart=-20m vstep=0.25m
.include ../../spice/vibfa_comparator.sp
.include ../../spice/vibfa_clock.sp

* supplies and clock
vavdd avdd_pin 0 {vdd}
vdvdd dvdd_pin 0 {vdd}
ravdd avdd_pin avdd 0.5
rdvdd dvdd_pin dvdd 0.5
vclk clk_src 0 pulse(0 {vdd} 2.475n 50p 50p 2.45n 5n)
rclk clk_src clk 50
xclock clk clkc dvdd 0 vibfa_clock

* the other 16 clock inputs and the wire, lumped
* Sized for 7.5 fF clock inputs. The StrongARM's are larger, so this edge is
* faster than the core's.
cload clkc 0 220f

* one input step each period, taken early in reset
vcm cm 0 {vcm}
bstair stair 0 v = {vstart} + {vstep} * floor((time - 0.5n) / 5n)
einp inp_src cm stair 0 0.5
einn inn_src cm stair 0 -0.5
rinp inp_src inp {rsrc}
rinn inn_src inn {rsrc}

xdut inp inn clkc outp outn avdd dvdd 0 vibfa_comparator
cop outp 0 10f
con outn 0 10f

.control
tran 10p 805n
meas tran tflip when v(outp)=0.54 rise=1 td=10n
let sample = floor((tflip - 2.5e-9) / 5e-9)
let offset = -20e-3 + 0.25e-3 * sample
print offset
.endc
.end
