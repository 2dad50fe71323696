* VIBFA reference ladder
.subckt vibfa_ladder vrefp vrefn pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ tap11 tap12 tap13 tap14 tap15 tap16 avdd avss

* power-down switch
XMsw tap16 pd vrefp avdd sg13_lv_pmos w=400u l=0.13u ng=40 $ 7.8 Ohm at slow_cold with VREFP at 1.0 V, under the 10 Ohm budget

* string, 16 segments of about 59 Ohm (948 Ohm in all at typical)
* w=10u keeps the contact share small and the segments well matched
* Taps 1 and 15 sit 6% of a segment toward the ends. The folds have no
* neighbours beyond the range, so the fine crossings from x = 2 to 8 and 56
* to 62 lean inward by 0.1 to 0.3 LSB at every corner. Moving preamps 1 and
* 15 outward takes out the part that does not change with the corner.
XR16 tap16 tap15 avss rppd w=10u l=1.88u b=0
XR15 tap15 tap14 avss rppd w=10u l=2.12u b=0
XR14 tap14 tap13 avss rppd w=10u l=2u b=0
XR13 tap13 tap12 avss rppd w=10u l=2u b=0
XR12 tap12 tap11 avss rppd w=10u l=2u b=0
XR11 tap11 tap10 avss rppd w=10u l=2u b=0
XR10 tap10 tap9 avss rppd w=10u l=2u b=0
XR9 tap9 tap8 avss rppd w=10u l=2u b=0
XR8 tap8 tap7 avss rppd w=10u l=2u b=0
XR7 tap7 tap6 avss rppd w=10u l=2u b=0
XR6 tap6 tap5 avss rppd w=10u l=2u b=0
XR5 tap5 tap4 avss rppd w=10u l=2u b=0
XR4 tap4 tap3 avss rppd w=10u l=2u b=0
XR3 tap3 tap2 avss rppd w=10u l=2u b=0
XR2 tap2 tap1 avss rppd w=10u l=2.12u b=0
XR1 tap1 vrefn avss rppd w=10u l=1.88u b=0
.ends vibfa_ladder
