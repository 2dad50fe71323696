* VIBFA clock buffer into 17 comparators and the spine wire
.param vid=10m
.include ../../spice/vibfa_bias.sp
.include ../../spice/vibfa_clock.sp
.include ../../spice/vibfa_comparator.sp
.include comparator_array.inc

Vclk clk_src 0 pulse(0 {dvdd} 2.475n 50p 50p 2.45n 5n)
Vpd pd_src 0 0
Vcm cm 0 {vcm}
Vsign sign 0 pulse(-0.5 0.5 0.5n 20p 20p 4.96n 10n)
Einp inp_src cm sign 0 {vid}
Einn inn_src cm sign 0 {-vid}

* pin to clkc, and the edges at clkc, at the fourth period
.meas tran rise_delay_s trig v(clk) val={dvdd/2} td=17n rise=1 targ v(clkc) val={dvdd/2} td=17n rise=1
.meas tran fall_delay_s trig v(clk) val={dvdd/2} td=17n fall=1 targ v(clkc) val={dvdd/2} td=17n fall=1
.meas tran rise_time_s trig v(clkc) val={0.1*dvdd} td=17n rise=1 targ v(clkc) val={0.9*dvdd} td=17n rise=1
.meas tran fall_time_s trig v(clkc) val={0.9*dvdd} td=17n fall=1 targ v(clkc) val={0.1*dvdd} td=17n fall=1
.meas tran clock_rise_delay_ns param='rise_delay_s*1e9'
.meas tran clock_fall_delay_ns param='fall_delay_s*1e9'
.meas tran clock_duty_shift_ns param='(fall_delay_s - rise_delay_s)*1e9'
.meas tran clock_rise_ns param='rise_time_s*1e9'
.meas tran clock_fall_ns param='fall_time_s*1e9'
.meas tran idclk_a avg i(Vdclk) from=7.5n to=27.5n
.meas tran clock_power_uw param='-idclk_a*dvdd*1e6'

.tran 5p 27.5n
.end
