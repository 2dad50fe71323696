VIBFA encoder in d_cosim with ideal comparator words

* sim_args names the image from the work tree root. By hand, substitute the root first:
*   sed "s#\$ROOT#$PWD#" benches/blocks/encoder_cosim.sp > build/logic/encoder_cosim.sp

.param dvdd=1.2

* Clock and power-down
Vclk clk 0 PULSE(0 {dvdd} 2.475n 50p 50p 2.45n 5n)
Vpd pd 0 PWL(0 {dvdd} 12.3n {dvdd} 12.35n 0)

* Input position x in LSB at the sampling edges, held for two samples, and the coarse
* threshold shift in LSB. The comparator words follow x_decided, a copy of x 2.5 ns late,
* so that they change 1.5 ns after a rising edge as a comparator decision would.
Vx x 0 PWL(0n 20.5 131.5n 20.5 131.55n -1.5 141.5n -1.5 141.55n 0.5 151.5n 0.5 151.55n 5.5
+ 161.5n 5.5 161.55n 11.5 171.5n 11.5 171.55n 12.5 181.5n 12.5 181.55n 23.5 191.5n 23.5
+ 191.55n 30.25 201.5n 30.25 201.55n 36.5 211.5n 36.5 211.55n 47.75 221.5n 47.75
+ 221.55n 59.5 231.5n 59.5 231.55n 60.5 241.5n 60.5 241.55n 63.5 251.5n 63.5 251.55n 65.5
+ 261.5n 65.5 261.55n 36.5 271.5n 36.5 271.55n 35.5 281.5n 35.5 281.55n 12.5 291.5n 12.5
+ 291.55n 11.5)
Vshift shift 0 PWL(0n 0 261.5n 0 261.55n 5 271.5n 5 271.55n -5 281.5n -5 281.55n 5.75
+ 291.5n 5.75 291.55n -5.75)
Tdecided x 0 x_decided 0 Z0=50 TD=2.5n
Rdecided x_decided 0 50
Tshifted shift 0 shift_decided 0 Z0=50 TD=2.5n
Rshifted shift_decided 0 50

* Fine signal j is positive for x in [j + 24p, j + 12 + 24p)
Bf0 fine0 0 V = {dvdd} * u(sin(pi * (v(x_decided) - 0) / 12))
Bf1 fine1 0 V = {dvdd} * u(sin(pi * (v(x_decided) - 1) / 12))
Bf2 fine2 0 V = {dvdd} * u(sin(pi * (v(x_decided) - 2) / 12))
Bf3 fine3 0 V = {dvdd} * u(sin(pi * (v(x_decided) - 3) / 12))
Bf4 fine4 0 V = {dvdd} * u(sin(pi * (v(x_decided) - 4) / 12))
Bf5 fine5 0 V = {dvdd} * u(sin(pi * (v(x_decided) - 5) / 12))
Bf6 fine6 0 V = {dvdd} * u(sin(pi * (v(x_decided) - 6) / 12))
Bf7 fine7 0 V = {dvdd} * u(sin(pi * (v(x_decided) - 7) / 12))
Bf8 fine8 0 V = {dvdd} * u(sin(pi * (v(x_decided) - 8) / 12))
Bf9 fine9 0 V = {dvdd} * u(sin(pi * (v(x_decided) - 9) / 12))
Bf10 fine10 0 V = {dvdd} * u(sin(pi * (v(x_decided) - 10) / 12))
Bf11 fine11 0 V = {dvdd} * u(sin(pi * (v(x_decided) - 11) / 12))

* Coarse bit k is 1 above 12k, moved by the shift
Bc1 coarse1 0 V = {dvdd} * u(v(x_decided) - 12 - v(shift_decided))
Bc2 coarse2 0 V = {dvdd} * u(v(x_decided) - 24 - v(shift_decided))
Bc3 coarse3 0 V = {dvdd} * u(v(x_decided) - 36 - v(shift_decided))
Bc4 coarse4 0 V = {dvdd} * u(v(x_decided) - 48 - v(shift_decided))
Bc5 coarse5 0 V = {dvdd} * u(v(x_decided) - 60 - v(shift_decided))

* Encoder
Ain [clk pd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ coarse1 coarse2 coarse3 coarse4 coarse5]
+ [d_clk d_pd d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8
+ d_fine9 d_fine10 d_fine11 d_coarse1 d_coarse2 d_coarse3 d_coarse4 d_coarse5] to_digital
Aencoder [d_clk d_pd d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7
+ d_fine8 d_fine9 d_fine10 d_fine11 d_coarse1 d_coarse2 d_coarse3 d_coarse4 d_coarse5]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_valid] encoder
Aout [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_valid]
+ [code0 code1 code2 code3 code4 code5 valid] to_analog

.model to_digital adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vibfa_encoder_cosim.vvp"]
+ delay=10p
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=10p t_fall=10p

.control
tran 10p 325n 0 50p
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(clk) v(pd) v(x) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* Code two clocks after the second sample of each value
let code = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5))/1.2
let step = 0
while step < 17
  let t_read = 147.5e-9 + 10e-9 * step
  let t_sample = t_read - 10e-9
  meas tran x_in find v(x) at=$&t_sample
  meas tran shift_in find v(shift) at=$&t_sample
  meas tran code_out find code at=$&t_read
  meas tran valid_out find v(valid) at=$&t_read
  echo "x $&x_in shift $&shift_in code $&code_out valid $&valid_out"
  let step = step + 1
end
.endc

.end
