* comparators and clock buffer with CLK held low, fast_hot
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp 85
.param vdd=1.32 vcm=1.05 vid=10m rsrc=2k
.include ../../spice/vibfa_comparator.sp
.include ../../spice/vibfa_clock.sp

* comparator with its source resistance and output load
.subckt loaded_comparator inp_src inn_src clk outp outn avdd dvdd
rinp inp_src inp {rsrc}
rinn inn_src inn {rsrc}
xcomparator inp inn clk outp outn avdd dvdd 0 vibfa_comparator
cop outp 0 10f
con outn 0 10f
.ends loaded_comparator

* supplies, comparators and clock buffer apart
vavdd avdd_pin 0 {vdd}
vdcmp dvdd_cmp_pin 0 {vdd}
vdclk dvdd_clk_pin 0 {vdd}
ravdd avdd_pin avdd 0.5
rdcmp dvdd_cmp_pin dvdd_cmp 0.5
rdclk dvdd_clk_pin dvdd_clk 0.5

* three clock periods to set the latches, then CLK held low
vclk clk_src 0 pulse(0 {vdd} 2.475n 50p 50p 2.45n 5n 3)
rclk clk_src clk 50
xclock clk clkc dvdd_clk 0 vibfa_clock

* input changing sign every sample, switched early in reset
vcm cm 0 {vcm}
vsign sign 0 pulse(-0.5 0.5 0.5n 20p 20p 4.96n 10n 2)
einp inp_src cm sign 0 {vid}
einn inn_src cm sign 0 {-vid}

* 17 comparators and the clock wire
xdut inp_src inn_src clkc outp outn avdd dvdd_cmp loaded_comparator
xload1 inp_src inn_src clkc o1p o1n avdd dvdd_cmp loaded_comparator
xload2 inp_src inn_src clkc o2p o2n avdd dvdd_cmp loaded_comparator
xload3 inp_src inn_src clkc o3p o3n avdd dvdd_cmp loaded_comparator
xload4 inp_src inn_src clkc o4p o4n avdd dvdd_cmp loaded_comparator
xload5 inp_src inn_src clkc o5p o5n avdd dvdd_cmp loaded_comparator
xload6 inp_src inn_src clkc o6p o6n avdd dvdd_cmp loaded_comparator
xload7 inp_src inn_src clkc o7p o7n avdd dvdd_cmp loaded_comparator
xload8 inp_src inn_src clkc o8p o8n avdd dvdd_cmp loaded_comparator
xload9 inp_src inn_src clkc o9p o9n avdd dvdd_cmp loaded_comparator
xload10 inp_src inn_src clkc o10p o10n avdd dvdd_cmp loaded_comparator
xload11 inp_src inn_src clkc o11p o11n avdd dvdd_cmp loaded_comparator
xload12 inp_src inn_src clkc o12p o12n avdd dvdd_cmp loaded_comparator
xload13 inp_src inn_src clkc o13p o13n avdd dvdd_cmp loaded_comparator
xload14 inp_src inn_src clkc o14p o14n avdd dvdd_cmp loaded_comparator
xload15 inp_src inn_src clkc o15p o15n avdd dvdd_cmp loaded_comparator
xload16 inp_src inn_src clkc o16p o16n avdd dvdd_cmp loaded_comparator
cwire clkc 0 100f

.control
tran 10p 300n
meas tran iavdd avg i(vavdd) from=280n to=300n
meas tran idvdd_cmp avg i(vdcmp) from=280n to=300n
meas tran idvdd_clk avg i(vdclk) from=280n to=300n
.endc
.end
