* VIBFA pd: supply current in power-down, clock held low
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 dvdd=1.2
.include ../spice/vibfa_core.sp
.include fixture.inc

* PD high and CLK low from the start
Vclk clk_src 0 0
Rclk clk_src clk 50
Vpd pd_src 0 {dvdd}
Rpd pd_src pd 50
Vx x 0 40.5

* mean currents over 20 ns after 200 ns
.meas tran iavdd_a avg i(Vavdd) from=200n to=220n
.meas tran iavdd_ua param='-iavdd_a*1e6'
.meas tran idvdd_a avg i(Vdvdd) from=200n to=220n
.meas tran idvdd_ua param='-idvdd_a*1e6'
.meas tran ibias_pin_v avg v(ibias) from=200n to=220n
.meas tran ibias_pin_a avg i(Vibias_sense) from=200n to=220n
.meas tran ibias_pin_ua param='ibias_pin_a*1e6'

.tran 1n 220n
.end
