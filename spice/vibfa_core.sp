* VIBFA converter core
.include vibfa_frontend.sp
.include vibfa_comparator.sp
.include vibfa_clock.sp

.subckt vibfa_core vinp vinn vrefp vrefn ibias clk pd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ coarse1 coarse2 coarse3 coarse4 coarse5 avdd dvdd avss

* front end
Xfront vinp vinn vrefp vrefn ibias pd finep0 finep1 finep2 finep3 finep4 finep5 finep6 finep7 finep8 finep9 finep10 finep11
+ finen0 finen1 finen2 finen3 finen4 finen5 finen6 finen7 finen8 finen9 finen10 finen11
+ coarsep1 coarsen1 coarsep2 coarsen2 coarsep3 coarsen3 coarsep4 coarsen4 coarsep5 coarsen5 bias_fold pdb avdd avss vibfa_frontend

* clock
Xclock clk pdb clkc dvdd avss vibfa_clock

* comparators
Xfine0 finep0 finen0 clkc bias_fold pd pdb fine0 fine_b0 avdd dvdd avss vibfa_comparator
Xfine1 finep1 finen1 clkc bias_fold pd pdb fine1 fine_b1 avdd dvdd avss vibfa_comparator
Xfine2 finep2 finen2 clkc bias_fold pd pdb fine2 fine_b2 avdd dvdd avss vibfa_comparator
Xfine3 finep3 finen3 clkc bias_fold pd pdb fine3 fine_b3 avdd dvdd avss vibfa_comparator
Xfine4 finep4 finen4 clkc bias_fold pd pdb fine4 fine_b4 avdd dvdd avss vibfa_comparator
Xfine5 finep5 finen5 clkc bias_fold pd pdb fine5 fine_b5 avdd dvdd avss vibfa_comparator
Xfine6 finep6 finen6 clkc bias_fold pd pdb fine6 fine_b6 avdd dvdd avss vibfa_comparator
Xfine7 finep7 finen7 clkc bias_fold pd pdb fine7 fine_b7 avdd dvdd avss vibfa_comparator
Xfine8 finep8 finen8 clkc bias_fold pd pdb fine8 fine_b8 avdd dvdd avss vibfa_comparator
Xfine9 finep9 finen9 clkc bias_fold pd pdb fine9 fine_b9 avdd dvdd avss vibfa_comparator
Xfine10 finep10 finen10 clkc bias_fold pd pdb fine10 fine_b10 avdd dvdd avss vibfa_comparator
Xfine11 finep11 finen11 clkc bias_fold pd pdb fine11 fine_b11 avdd dvdd avss vibfa_comparator
Xcoarse1 coarsep1 coarsen1 clkc bias_fold pd pdb coarse1 coarse_b1 avdd dvdd avss vibfa_comparator
Xcoarse2 coarsep2 coarsen2 clkc bias_fold pd pdb coarse2 coarse_b2 avdd dvdd avss vibfa_comparator
Xcoarse3 coarsep3 coarsen3 clkc bias_fold pd pdb coarse3 coarse_b3 avdd dvdd avss vibfa_comparator
Xcoarse4 coarsep4 coarsen4 clkc bias_fold pd pdb coarse4 coarse_b4 avdd dvdd avss vibfa_comparator
Xcoarse5 coarsep5 coarsen5 clkc bias_fold pd pdb coarse5 coarse_b5 avdd dvdd avss vibfa_comparator

* wire loads
* clock spine along the comparator row, about 500 um
Cw_clkc clkc avss 100f
* comparator outputs to the encoder, about 200 um
Cw_fine0 fine0 avss 40f
Cw_fine1 fine1 avss 40f
Cw_fine2 fine2 avss 40f
Cw_fine3 fine3 avss 40f
Cw_fine4 fine4 avss 40f
Cw_fine5 fine5 avss 40f
Cw_fine6 fine6 avss 40f
Cw_fine7 fine7 avss 40f
Cw_fine8 fine8 avss 40f
Cw_fine9 fine9 avss 40f
Cw_fine10 fine10 avss 40f
Cw_fine11 fine11 avss 40f
Cw_coarse1 coarse1 avss 40f
Cw_coarse2 coarse2 avss 40f
Cw_coarse3 coarse3 avss 40f
Cw_coarse4 coarse4 avss 40f
Cw_coarse5 coarse5 avss 40f
.ends vibfa_core
