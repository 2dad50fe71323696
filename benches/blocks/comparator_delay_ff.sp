* comparator delay versus input, fast_hot
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp 85
.param vdd=1.32 vcm=1.05 vid=1m rsrc=2k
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

* supplies and clock
vavdd avdd_pin 0 {vdd}
vdvdd dvdd_pin 0 {vdd}
ravdd avdd_pin avdd 0.5
rdvdd dvdd_pin dvdd 0.5
vclk clk_src 0 pulse(0 {vdd} 2.475n 50p 50p 2.45n 5n)
rclk clk_src clk 50
xclock clk clkc dvdd 0 vibfa_clock
cwire clkc 0 100f

* input changing sign every sample, switched early in reset
vcm cm 0 {vcm}
vsign sign 0 pulse(-0.5 0.5 0.5n 20p 20p 4.96n 10n)
einp inp_src cm sign 0 {vid}
einn inn_src cm sign 0 {-vid}

* device under test and 16 loading comparators
xdut inp_src inn_src clkc outp outn avdd dvdd loaded_comparator
xload1 inp_src inn_src clkc o1p o1n avdd dvdd loaded_comparator
xload2 inp_src inn_src clkc o2p o2n avdd dvdd loaded_comparator
xload3 inp_src inn_src clkc o3p o3n avdd dvdd loaded_comparator
xload4 inp_src inn_src clkc o4p o4n avdd dvdd loaded_comparator
xload5 inp_src inn_src clkc o5p o5n avdd dvdd loaded_comparator
xload6 inp_src inn_src clkc o6p o6n avdd dvdd loaded_comparator
xload7 inp_src inn_src clkc o7p o7n avdd dvdd loaded_comparator
xload8 inp_src inn_src clkc o8p o8n avdd dvdd loaded_comparator
xload9 inp_src inn_src clkc o9p o9n avdd dvdd loaded_comparator
xload10 inp_src inn_src clkc o10p o10n avdd dvdd loaded_comparator
xload11 inp_src inn_src clkc o11p o11n avdd dvdd loaded_comparator
xload12 inp_src inn_src clkc o12p o12n avdd dvdd loaded_comparator
xload13 inp_src inn_src clkc o13p o13n avdd dvdd loaded_comparator
xload14 inp_src inn_src clkc o14p o14n avdd dvdd loaded_comparator
xload15 inp_src inn_src clkc o15p o15n avdd dvdd loaded_comparator
xload16 inp_src inn_src clkc o16p o16n avdd dvdd loaded_comparator

.control
foreach v 1m 10m 100m
  alterparam vid=$v
  reset
  tran 5p 27.5n
  echo "vid $v"
  meas tran pin_fall trig v(clk) val=0.66 td=17n rise=1 targ v(outp) val=0.66 td=17n fall=1
  meas tran pin_rise trig v(clk) val=0.66 td=22n rise=1 targ v(outp) val=0.66 td=22n rise=1
  meas tran outp_fall trig v(clkc) val=0.66 td=17n rise=1 targ v(outp) val=0.66 td=17n fall=1
  meas tran outp_rise trig v(clkc) val=0.66 td=22n rise=1 targ v(outp) val=0.66 td=22n rise=1
  meas tran outn_rise trig v(clkc) val=0.66 td=17n rise=1 targ v(outn) val=0.66 td=17n rise=1
  meas tran outn_fall trig v(clkc) val=0.66 td=22n rise=1 targ v(outn) val=0.66 td=22n fall=1
  meas tran iavdd avg i(vavdd) from=7.5n to=27.5n
  meas tran idvdd avg i(vdvdd) from=7.5n to=27.5n
end
wrdata delay_ff.txt v(clk) v(clkc) v(outp) v(outn) v(xdut.xcomparator.xp) v(xdut.xcomparator.xn) v(xdut.xcomparator.sp) v(xdut.xcomparator.sn) v(xdut.inp) v(xdut.inn)
.endc
.end
