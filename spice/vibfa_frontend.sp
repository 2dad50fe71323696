* VIBFA front end, from the pins to the comparator inputs
.include vibfa_ladder.sp
.include vibfa_bias.sp
.include vibfa_preamp.sp
.include vibfa_preamp_array.sp
.include vibfa_folder6.sp
.include vibfa_folder5.sp
.include vibfa_interp.sp
.include vibfa_coarse_delay.sp

.subckt vibfa_frontend vinp vinn vrefp vrefn ibias pd finep0 finep1 finep2 finep3 finep4 finep5 finep6 finep7 finep8 finep9 finep10 finep11
+ finen0 finen1 finen2 finen3 finen4 finen5 finen6 finen7 finen8 finen9 finen10 finen11
+ coarsep1 coarsen1 coarsep2 coarsen2 coarsep3 coarsen3 coarsep4 coarsen4 coarsep5 coarsen5 bias_fold pdb avdd avss

* reference ladder, tap 0 is VREFN itself
Xladder vrefp vrefn pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 avdd avss vibfa_ladder

* bias
Xbias ibias pd pdb bias_pre bias_fold avdd avss vibfa_bias

* preamplifiers
Xpreamps vinp vinn vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 bias_pre pd pdb
+ pre_p0 pre_p1 pre_p2 pre_p3 pre_p4 pre_p5 pre_p6 pre_p7 pre_p8 pre_p9 pre_p10 pre_p11 pre_p12 pre_p13 pre_p14 pre_p15 pre_p16
+ pre_n0 pre_n1 pre_n2 pre_n3 pre_n4 pre_n5 pre_n6 pre_n7 pre_n8 pre_n9 pre_n10 pre_n11 pre_n12 pre_n13 pre_n14 pre_n15 pre_n16 avdd avss vibfa_preamp_array

* folders
Xfold0 pre_p0 pre_n0 pre_p3 pre_n3 pre_p6 pre_n6 pre_p9 pre_n9 pre_p12 pre_n12 pre_p15 pre_n15 bias_fold pd pdb finep0 finen0 avdd avss vibfa_folder6
Xfold1 pre_p1 pre_n1 pre_p4 pre_n4 pre_p7 pre_n7 pre_p10 pre_n10 pre_p13 pre_n13 pre_p16 pre_n16 bias_fold pd pdb finep4 finen4 avdd avss vibfa_folder6
Xfold2 pre_p2 pre_n2 pre_p5 pre_n5 pre_p8 pre_n8 pre_p11 pre_n11 pre_p14 pre_n14 bias_fold pd pdb finep8 finen8 avdd avss vibfa_folder5

* interpolation
Xring finep0 finep1 finep2 finep3 finep4 finep5 finep6 finep7 finep8 finep9 finep10 finep11
+ finen0 finen1 finen2 finen3 finen4 finen5 finen6 finen7 finen8 finen9 finen10 finen11 avss vibfa_interp

* preamp output bleed
* At ff, 1.08 V and 85 C the input pairs with both gates near VREFP sat at
* 0.04 to 0.09 V of VDS and shunted the outputs, which pulled the end-fold
* crossings 0.58 LSB inward. A PMOS source on each output takes a fifth of
* the load current, so the outputs sit about 43 mV higher at the same gain.
XMbleed_ref bias_bleed bias_pre bleed_foot avss sg13_lv_nmos w=7u l=1u $ 70 uA, the preamp tails' L and density, so the fifth holds at every corner
XMbleed_foot bleed_foot pdb avss avss sg13_lv_nmos w=2.8u l=0.13u $ 25 uA/um, as the preamp footer
XMbleed_diode bias_bleed bias_bleed avdd avdd sg13_lv_pmos w=80u l=1u ng=8 $ twice a source
XMbleed_off bias_bleed pdb avdd avdd sg13_lv_pmos w=2u l=0.13u $ holds the sources off in power-down
XMbleed_p0 pre_p0 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ 33 uA. VDSsat of 0.14 to 0.19 V fits the 0.19 V or more left across the load, and 20 uS at most costs under 3% of gain
XMbleed_n0 pre_n0 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p1 pre_p1 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n1 pre_n1 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p2 pre_p2 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n2 pre_n2 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p3 pre_p3 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n3 pre_n3 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p4 pre_p4 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n4 pre_n4 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p5 pre_p5 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n5 pre_n5 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p6 pre_p6 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n6 pre_n6 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p7 pre_p7 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n7 pre_n7 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p8 pre_p8 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n8 pre_n8 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p9 pre_p9 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n9 pre_n9 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p10 pre_p10 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n10 pre_n10 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p11 pre_p11 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n11 pre_n11 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p12 pre_p12 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n12 pre_n12 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p13 pre_p13 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n13 pre_n13 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p14 pre_p14 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n14 pre_n14 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p15 pre_p15 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n15 pre_n15 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_p16 pre_p16 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0
XMbleed_n16 pre_n16 bias_bleed avdd avdd sg13_lv_pmos w=40u l=1u ng=4 $ as XMbleed_p0

* coarse path
Xdelay pre_p3 pre_n3 pre_p6 pre_n6 pre_p9 pre_n9 pre_p12 pre_n12 pre_p15 pre_n15
+ coarsep1 coarsen1 coarsep2 coarsen2 coarsep3 coarsen3 coarsep4 coarsen4 coarsep5 coarsen5 bias_fold pd pdb avdd avss vibfa_coarse_delay

* wire loads
* the inputs and taps are wired inside the drawn array, whose extraction carries them
* preamp outputs to the folders, about 150 um
Cw_pre_p0 pre_p0 avss 30f
Cw_pre_n0 pre_n0 avss 30f
Cw_pre_p1 pre_p1 avss 30f
Cw_pre_n1 pre_n1 avss 30f
Cw_pre_p2 pre_p2 avss 30f
Cw_pre_n2 pre_n2 avss 30f
Cw_pre_p3 pre_p3 avss 30f
Cw_pre_n3 pre_n3 avss 30f
Cw_pre_p4 pre_p4 avss 30f
Cw_pre_n4 pre_n4 avss 30f
Cw_pre_p5 pre_p5 avss 30f
Cw_pre_n5 pre_n5 avss 30f
Cw_pre_p6 pre_p6 avss 30f
Cw_pre_n6 pre_n6 avss 30f
Cw_pre_p7 pre_p7 avss 30f
Cw_pre_n7 pre_n7 avss 30f
Cw_pre_p8 pre_p8 avss 30f
Cw_pre_n8 pre_n8 avss 30f
Cw_pre_p9 pre_p9 avss 30f
Cw_pre_n9 pre_n9 avss 30f
Cw_pre_p10 pre_p10 avss 30f
Cw_pre_n10 pre_n10 avss 30f
Cw_pre_p11 pre_p11 avss 30f
Cw_pre_n11 pre_n11 avss 30f
Cw_pre_p12 pre_p12 avss 30f
Cw_pre_n12 pre_n12 avss 30f
Cw_pre_p13 pre_p13 avss 30f
Cw_pre_n13 pre_n13 avss 30f
Cw_pre_p14 pre_p14 avss 30f
Cw_pre_n14 pre_n14 avss 30f
Cw_pre_p15 pre_p15 avss 30f
Cw_pre_n15 pre_n15 avss 30f
Cw_pre_p16 pre_p16 avss 30f
Cw_pre_n16 pre_n16 avss 30f
* ring nodes to the comparator row, about 100 um
Cw_finep0 finep0 avss 20f
Cw_finen0 finen0 avss 20f
Cw_finep1 finep1 avss 20f
Cw_finen1 finen1 avss 20f
Cw_finep2 finep2 avss 20f
Cw_finen2 finen2 avss 20f
Cw_finep3 finep3 avss 20f
Cw_finen3 finen3 avss 20f
Cw_finep4 finep4 avss 20f
Cw_finen4 finen4 avss 20f
Cw_finep5 finep5 avss 20f
Cw_finen5 finen5 avss 20f
Cw_finep6 finep6 avss 20f
Cw_finen6 finen6 avss 20f
Cw_finep7 finep7 avss 20f
Cw_finen7 finen7 avss 20f
Cw_finep8 finep8 avss 20f
Cw_finen8 finen8 avss 20f
Cw_finep9 finep9 avss 20f
Cw_finen9 finen9 avss 20f
Cw_finep10 finep10 avss 20f
Cw_finen10 finen10 avss 20f
Cw_finep11 finep11 avss 20f
Cw_finen11 finen11 avss 20f
* coarse channels to the comparator row, about 100 um
Cw_coarsep1 coarsep1 avss 20f
Cw_coarsen1 coarsen1 avss 20f
Cw_coarsep2 coarsep2 avss 20f
Cw_coarsen2 coarsen2 avss 20f
Cw_coarsep3 coarsep3 avss 20f
Cw_coarsen3 coarsen3 avss 20f
Cw_coarsep4 coarsep4 avss 20f
Cw_coarsen4 coarsen4 avss 20f
Cw_coarsep5 coarsep5 avss 20f
Cw_coarsen5 coarsen5 avss 20f
* bias lines along both rows, about 500 um
Cw_bias_pre bias_pre avss 100f
Cw_bias_fold bias_fold avss 100f
Cw_bias_bleed bias_bleed avss 100f
.ends vibfa_frontend
