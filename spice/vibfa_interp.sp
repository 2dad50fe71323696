* VIBFA interpolation ring
.subckt vibfa_interp finep0 finep1 finep2 finep3 finep4 finep5 finep6 finep7 finep8 finep9 finep10 finep11
+ finen0 finen1 finen2 finen3 finen4 finen5 finen6 finen7 finen8 finen9 finen10 finen11 avss

* The folders drive finep0, finep4, finep8 and finen0, finen4, finen8 directly.
* 800 Ohm spans, split 0.268 / 0.232 / 0.232 / 0.268 rather than in quarters.
* The folds are close to sine waves 60 degrees apart, and equal steps would
* pull nodes 1 and 3 of each span 0.07 LSB toward the folder outputs.
XR0 finep0 finep1 avss rppd w=2u l=1.38u b=0
XR1 finep1 finep2 avss rppd w=2u l=1.158u b=0
XR2 finep2 finep3 avss rppd w=2u l=1.158u b=0
XR3 finep3 finep4 avss rppd w=2u l=1.38u b=0
XR4 finep4 finep5 avss rppd w=2u l=1.38u b=0
XR5 finep5 finep6 avss rppd w=2u l=1.158u b=0
XR6 finep6 finep7 avss rppd w=2u l=1.158u b=0
XR7 finep7 finep8 avss rppd w=2u l=1.38u b=0
XR8 finep8 finep9 avss rppd w=2u l=1.38u b=0
XR9 finep9 finep10 avss rppd w=2u l=1.158u b=0
XR10 finep10 finep11 avss rppd w=2u l=1.158u b=0
XR11 finep11 finen0 avss rppd w=2u l=1.38u b=0
XR12 finen0 finen1 avss rppd w=2u l=1.38u b=0
XR13 finen1 finen2 avss rppd w=2u l=1.158u b=0
XR14 finen2 finen3 avss rppd w=2u l=1.158u b=0
XR15 finen3 finen4 avss rppd w=2u l=1.38u b=0
XR16 finen4 finen5 avss rppd w=2u l=1.38u b=0
XR17 finen5 finen6 avss rppd w=2u l=1.158u b=0
XR18 finen6 finen7 avss rppd w=2u l=1.158u b=0
XR19 finen7 finen8 avss rppd w=2u l=1.38u b=0
XR20 finen8 finen9 avss rppd w=2u l=1.38u b=0
XR21 finen9 finen10 avss rppd w=2u l=1.158u b=0
XR22 finen10 finen11 avss rppd w=2u l=1.158u b=0
XR23 finen11 finep0 avss rppd w=2u l=1.38u b=0
.ends vibfa_interp
