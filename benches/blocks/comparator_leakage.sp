* VIBFA comparator leakage, 12 fine and 5 coarse comparators in power-down with CLK held low
.param vid=10m
.include ../../spice/vibfa_bias.sp
.include ../../spice/vibfa_clock.sp
.include ../../spice/vibfa_comparator.sp
.include comparator_array.inc

* three clocks set the latches, then CLK stays low and PD rises
Vclk clk_src 0 pulse(0 {dvdd} 2.475n 50p 50p 2.45n 5n 3)
Vpd pd_src 0 pwl(0 0 16n 0 16.05n {dvdd})
Vsign sign 0 pulse(-0.5 0.5 0.5n 20p 20p 4.96n 10n 2)
Einp inp_src cm_fine sign 0 {vid}
Einn inn_src cm_fine sign 0 {-vid}

.meas tran iavdd_a avg i(Vavdd) from=180n to=200n
.meas tran idvdd_a avg i(Vdvdd) from=180n to=200n
.meas tran idclk_a avg i(Vdclk) from=180n to=200n
.meas tran iavdd_ua param='-iavdd_a*1e6'
.meas tran idvdd_ua param='-idvdd_a*1e6'
.meas tran clock_idvdd_ua param='-idclk_a*1e6'

.tran 10p 200n
.end
