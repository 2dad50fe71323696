* VIBFA power: active power of the analog part with the fs/8 sine
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 dvdd=1.2
.include ../spice/vibfa_core.sp
.include fixture.inc

* The logic top draws its power in logic_power.sp, which vibfa.power adds, and
* this deck reads no code.

* KLU is faster on this circuit, and stays out of any .noise deck, which it breaks
.option klu

* the sine bench's clock, power-down pulse and input
Vclk clk_src 0 PULSE(0 {dvdd} 2.5n 50p 50p 2.45n 5n)
Rclk clk_src clk 50
Vpd pd_src 0 PWL(0 0 0.2n 0 0.25n {dvdd} 0.5n {dvdd} 0.55n 0)
Rpd pd_src pd 50

Vx x 0 SIN(32 30.21 26.5625meg 0 0 17)

* mean power over 15 clocks after a 50 ns lead-in
* Over 40 clocks the total came out 0.005% lower at typical (2026-12-21).
.save i(Vavdd) i(Vdvdd) i(Vrefp) i(Vrefn) i(Vibias_sense) v(ibias)
.meas tran avdd_a avg i(Vavdd) from=50n to=125n
.meas tran dvdd_a avg i(Vdvdd) from=50n to=125n
.meas tran vrefp_a avg i(Vrefp) from=50n to=125n
.meas tran vrefn_a avg i(Vrefn) from=50n to=125n
.meas tran ibias_v avg v(ibias) from=50n to=125n
.meas tran ibias_a avg i(Vibias_sense) from=50n to=125n
.meas tran avdd_mw param='-avdd_a*vdd*1e3'
.meas tran dvdd_mw param='-dvdd_a*dvdd*1e3'
.meas tran reference_mw param='-(vrefp_a*(vcm+0.2)+vrefn_a*(vcm-0.2))*1e3'
* IBIAS is DC, so the product of the means is its power
.meas tran ibias_mw param='ibias_v*ibias_a*1e3'
.meas tran total_mw param='avdd_mw+dvdd_mw+reference_mw+ibias_mw'

.tran 0.5n 125n
.end
