* VIBFA preamp array: small-signal bandwidth of the outputs with their real loads
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 dvdd=1.2
.include ../spice/vibfa_preamp.sp
.include ../spice/vibfa_preamp_array.sp
.include ../spice/vibfa_bias.sp

.param vcm=0.8 vd=0

* KLU gives the same results here in a fraction of the time
.option klu

* supply, power-down low
Vavdd avdd 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* input, 50 Ohm a side
Vinp vinp_src 0 dc {vcm+vd/2} ac 0.5
Vinn vinn_src 0 dc {vcm-vd/2} ac 0.5 180
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* references through 5 Ohm, and the ladder's 16 segments of 59 Ohm
Vrefp vrefp_src 0 {vcm+0.2}
Rrefp vrefp_src tap16 5
Vrefn vrefn_src 0 {vcm-0.2}
Rrefn vrefn_src tap0 5
Rseg0 tap0 tap1 59
Rseg1 tap1 tap2 59
Rseg2 tap2 tap3 59
Rseg3 tap3 tap4 59
Rseg4 tap4 tap5 59
Rseg5 tap5 tap6 59
Rseg6 tap6 tap7 59
Rseg7 tap7 tap8 59
Rseg8 tap8 tap9 59
Rseg9 tap9 tap10 59
Rseg10 tap10 tap11 59
Rseg11 tap11 tap12 59
Rseg12 tap12 tap13 59
Rseg13 tap13 tap14 59
Rseg14 tap14 tap15 59
Rseg15 tap15 tap16 59

* bias: 100 uA into vibfa_bias, whose preamp reference sets the tails
* Its own inverter drives a pdb of its own, so the array's pdb stays on Vpdb.
Ibias avdd ibias 100u
Xbias ibias pd pdb_bias bias bias_fold avdd 0 vibfa_bias
Cw_bias bias 0 100f

* array
Xarray vinp vinn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 bias pd pdb
+ outp0 outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16
+ outn0 outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 avdd 0 vibfa_preamp_array

* loads: one folder pair each, a coarse delay pair on every third, 30 fF of wire
* The load's drains sit at their operating point as AC ground, so Cgd is not
* multiplied by the folder's own small gain; that adds a few fF per output.
Vfold fold_d 0 {vdd-0.25}
Vcoarse coarse_d 0 {vdd-0.04}
XMfa0 fold_d outp0 fold_s0 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb0 fold_d outn0 fold_s0 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold0 fold_s0 0 157u
Cwp0 outp0 0 30f
Cwn0 outn0 0 30f
XMfa1 fold_d outp1 fold_s1 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb1 fold_d outn1 fold_s1 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold1 fold_s1 0 157u
Cwp1 outp1 0 30f
Cwn1 outn1 0 30f
XMfa2 fold_d outp2 fold_s2 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb2 fold_d outn2 fold_s2 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold2 fold_s2 0 157u
Cwp2 outp2 0 30f
Cwn2 outn2 0 30f
XMfa3 fold_d outp3 fold_s3 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb3 fold_d outn3 fold_s3 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold3 fold_s3 0 157u
XMca3 coarse_d outp3 coarse_s3 0 sg13_lv_nmos w=6u l=0.5u ng=2
XMcb3 coarse_d outn3 coarse_s3 0 sg13_lv_nmos w=6u l=0.5u ng=2
Icoarse3 coarse_s3 0 78.5u
Cwp3 outp3 0 30f
Cwn3 outn3 0 30f
XMfa4 fold_d outp4 fold_s4 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb4 fold_d outn4 fold_s4 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold4 fold_s4 0 157u
Cwp4 outp4 0 30f
Cwn4 outn4 0 30f
XMfa5 fold_d outp5 fold_s5 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb5 fold_d outn5 fold_s5 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold5 fold_s5 0 157u
Cwp5 outp5 0 30f
Cwn5 outn5 0 30f
XMfa6 fold_d outp6 fold_s6 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb6 fold_d outn6 fold_s6 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold6 fold_s6 0 157u
XMca6 coarse_d outp6 coarse_s6 0 sg13_lv_nmos w=6u l=0.5u ng=2
XMcb6 coarse_d outn6 coarse_s6 0 sg13_lv_nmos w=6u l=0.5u ng=2
Icoarse6 coarse_s6 0 78.5u
Cwp6 outp6 0 30f
Cwn6 outn6 0 30f
XMfa7 fold_d outp7 fold_s7 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb7 fold_d outn7 fold_s7 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold7 fold_s7 0 157u
Cwp7 outp7 0 30f
Cwn7 outn7 0 30f
XMfa8 fold_d outp8 fold_s8 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb8 fold_d outn8 fold_s8 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold8 fold_s8 0 157u
Cwp8 outp8 0 30f
Cwn8 outn8 0 30f
XMfa9 fold_d outp9 fold_s9 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb9 fold_d outn9 fold_s9 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold9 fold_s9 0 157u
XMca9 coarse_d outp9 coarse_s9 0 sg13_lv_nmos w=6u l=0.5u ng=2
XMcb9 coarse_d outn9 coarse_s9 0 sg13_lv_nmos w=6u l=0.5u ng=2
Icoarse9 coarse_s9 0 78.5u
Cwp9 outp9 0 30f
Cwn9 outn9 0 30f
XMfa10 fold_d outp10 fold_s10 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb10 fold_d outn10 fold_s10 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold10 fold_s10 0 157u
Cwp10 outp10 0 30f
Cwn10 outn10 0 30f
XMfa11 fold_d outp11 fold_s11 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb11 fold_d outn11 fold_s11 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold11 fold_s11 0 157u
Cwp11 outp11 0 30f
Cwn11 outn11 0 30f
XMfa12 fold_d outp12 fold_s12 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb12 fold_d outn12 fold_s12 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold12 fold_s12 0 157u
XMca12 coarse_d outp12 coarse_s12 0 sg13_lv_nmos w=6u l=0.5u ng=2
XMcb12 coarse_d outn12 coarse_s12 0 sg13_lv_nmos w=6u l=0.5u ng=2
Icoarse12 coarse_s12 0 78.5u
Cwp12 outp12 0 30f
Cwn12 outn12 0 30f
XMfa13 fold_d outp13 fold_s13 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb13 fold_d outn13 fold_s13 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold13 fold_s13 0 157u
Cwp13 outp13 0 30f
Cwn13 outn13 0 30f
XMfa14 fold_d outp14 fold_s14 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb14 fold_d outn14 fold_s14 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold14 fold_s14 0 157u
Cwp14 outp14 0 30f
Cwn14 outn14 0 30f
XMfa15 fold_d outp15 fold_s15 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb15 fold_d outn15 fold_s15 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold15 fold_s15 0 157u
XMca15 coarse_d outp15 coarse_s15 0 sg13_lv_nmos w=6u l=0.5u ng=2
XMcb15 coarse_d outn15 coarse_s15 0 sg13_lv_nmos w=6u l=0.5u ng=2
Icoarse15 coarse_s15 0 78.5u
Cwp15 outp15 0 30f
Cwn15 outn15 0 30f
XMfa16 fold_d outp16 fold_s16 0 sg13_lv_nmos w=40u l=0.5u ng=4
XMfb16 fold_d outn16 fold_s16 0 sg13_lv_nmos w=40u l=0.5u ng=4
Ifold16 fold_s16 0 157u
Cwp16 outp16 0 30f
Cwn16 outn16 0 30f

* mid-scale (x = 32) and near the low end (x = 2)
.control
set wr_singlescale
set wr_vecnames
alterparam vd=0
reset
ac dec 40 1meg 20g
let f = real(frequency)
let g0 = mag(v(outp0)-v(outn0))
let g1 = mag(v(outp1)-v(outn1))
let g2 = mag(v(outp2)-v(outn2))
let g3 = mag(v(outp3)-v(outn3))
let g4 = mag(v(outp4)-v(outn4))
let g5 = mag(v(outp5)-v(outn5))
let g6 = mag(v(outp6)-v(outn6))
let g7 = mag(v(outp7)-v(outn7))
let g8 = mag(v(outp8)-v(outn8))
let g9 = mag(v(outp9)-v(outn9))
let g10 = mag(v(outp10)-v(outn10))
let g11 = mag(v(outp11)-v(outn11))
let g12 = mag(v(outp12)-v(outn12))
let g13 = mag(v(outp13)-v(outn13))
let g14 = mag(v(outp14)-v(outn14))
let g15 = mag(v(outp15)-v(outn15))
let g16 = mag(v(outp16)-v(outn16))
wrdata bandwidth_mid.txt g0 g1 g2 g3 g4 g5 g6 g7 g8
+ g9 g10 g11 g12 g13 g14 g15 g16
alterparam vd=-0.375
reset
ac dec 40 1meg 20g
let f = real(frequency)
let g0 = mag(v(outp0)-v(outn0))
let g1 = mag(v(outp1)-v(outn1))
let g2 = mag(v(outp2)-v(outn2))
let g3 = mag(v(outp3)-v(outn3))
let g4 = mag(v(outp4)-v(outn4))
let g5 = mag(v(outp5)-v(outn5))
let g6 = mag(v(outp6)-v(outn6))
let g7 = mag(v(outp7)-v(outn7))
let g8 = mag(v(outp8)-v(outn8))
let g9 = mag(v(outp9)-v(outn9))
let g10 = mag(v(outp10)-v(outn10))
let g11 = mag(v(outp11)-v(outn11))
let g12 = mag(v(outp12)-v(outn12))
let g13 = mag(v(outp13)-v(outn13))
let g14 = mag(v(outp14)-v(outn14))
let g15 = mag(v(outp15)-v(outn15))
let g16 = mag(v(outp16)-v(outn16))
wrdata bandwidth_end.txt g0 g1 g2 g3 g4 g5 g6 g7 g8
+ g9 g10 g11 g12 g13 g14 g15 g16
.endc
.end
