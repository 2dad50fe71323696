* VIBFA comparator power, 12 fine and 5 coarse comparators and the clock buffer at 200 MHz
.param vid=10m
.include ../../spice/vibfa_bias.sp
.include ../../spice/vibfa_clock.sp
.include ../../spice/vibfa_comparator.sp
.include comparator_array.inc

Vclk clk_src 0 pulse(0 {dvdd} 2.475n 50p 50p 2.45n 5n)
Vpd pd_src 0 0

* every output toggles every period, the upper bound on switching
Vsign sign 0 pulse(-0.5 0.5 0.5n 20p 20p 4.96n 10n)
Einp inp_src cm_fine sign 0 {vid}
Einn inn_src cm_fine sign 0 {-vid}

* means over ten periods
.meas tran iavdd_a avg i(Vavdd) from=7.5n to=57.5n
.meas tran idvdd_a avg i(Vdvdd) from=7.5n to=57.5n
.meas tran idclk_a avg i(Vdclk) from=7.5n to=57.5n
.meas tran comparators_avdd_mw param='-iavdd_a*vdd*1e3'
.meas tran comparators_dvdd_mw param='-idvdd_a*dvdd*1e3'
.meas tran comparators_mw param='-(iavdd_a*vdd+idvdd_a*dvdd)*1e3'
.meas tran clock_mw param='-idclk_a*dvdd*1e3'
.meas tran power_mw param='-(iavdd_a*vdd+idvdd_a*dvdd+idclk_a*dvdd)*1e3'

.tran 5p 57.5n
.end
