* VIBFA preamplifier array with symmetric averaging
.subckt vibfa_preamp_array vinp vinn tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 bias pd pdb
+ outp0 outp1 outp2 outp3 outp4 outp5 outp6 outp7 outp8 outp9 outp10 outp11 outp12 outp13 outp14 outp15 outp16
+ outn0 outn1 outn2 outn3 outn4 outn5 outn6 outn7 outn8 outn9 outn10 outn11 outn12 outn13 outn14 outn15 outn16 avdd avss

* preamps, k against tap k and tap 16-k
Xpre0 vinp vinn tap0 tap16 outp0 outn0 bias pdb avdd avss vibfa_preamp
Xpre1 vinp vinn tap1 tap15 outp1 outn1 bias pdb avdd avss vibfa_preamp
Xpre2 vinp vinn tap2 tap14 outp2 outn2 bias pdb avdd avss vibfa_preamp
Xpre3 vinp vinn tap3 tap13 outp3 outn3 bias pdb avdd avss vibfa_preamp
Xpre4 vinp vinn tap4 tap12 outp4 outn4 bias pdb avdd avss vibfa_preamp
Xpre5 vinp vinn tap5 tap11 outp5 outn5 bias pdb avdd avss vibfa_preamp
Xpre6 vinp vinn tap6 tap10 outp6 outn6 bias pdb avdd avss vibfa_preamp
Xpre7 vinp vinn tap7 tap9 outp7 outn7 bias pdb avdd avss vibfa_preamp
Xpre8 vinp vinn tap8 tap8 outp8 outn8 bias pdb avdd avss vibfa_preamp
Xpre9 vinp vinn tap9 tap7 outp9 outn9 bias pdb avdd avss vibfa_preamp
Xpre10 vinp vinn tap10 tap6 outp10 outn10 bias pdb avdd avss vibfa_preamp
Xpre11 vinp vinn tap11 tap5 outp11 outn11 bias pdb avdd avss vibfa_preamp
Xpre12 vinp vinn tap12 tap4 outp12 outn12 bias pdb avdd avss vibfa_preamp
Xpre13 vinp vinn tap13 tap3 outp13 outn13 bias pdb avdd avss vibfa_preamp
Xpre14 vinp vinn tap14 tap2 outp14 outn14 bias pdb avdd avss vibfa_preamp
Xpre15 vinp vinn tap15 tap1 outp15 outn15 bias pdb avdd avss vibfa_preamp
Xpre16 vinp vinn tap16 tap0 outp16 outn16 bias pdb avdd avss vibfa_preamp

* averaging, 2.9 kOhm, twice the load
XRap0 outp0 outp1 avss rppd w=2u l=21.93u b=0
XRan0 outn0 outn1 avss rppd w=2u l=21.93u b=0
XRap1 outp1 outp2 avss rppd w=2u l=21.93u b=0
XRan1 outn1 outn2 avss rppd w=2u l=21.93u b=0
XRap2 outp2 outp3 avss rppd w=2u l=21.93u b=0
XRan2 outn2 outn3 avss rppd w=2u l=21.93u b=0
XRap3 outp3 outp4 avss rppd w=2u l=21.93u b=0
XRan3 outn3 outn4 avss rppd w=2u l=21.93u b=0
XRap4 outp4 outp5 avss rppd w=2u l=21.93u b=0
XRan4 outn4 outn5 avss rppd w=2u l=21.93u b=0
XRap5 outp5 outp6 avss rppd w=2u l=21.93u b=0
XRan5 outn5 outn6 avss rppd w=2u l=21.93u b=0
XRap6 outp6 outp7 avss rppd w=2u l=21.93u b=0
XRan6 outn6 outn7 avss rppd w=2u l=21.93u b=0
XRap7 outp7 outp8 avss rppd w=2u l=21.93u b=0
XRan7 outn7 outn8 avss rppd w=2u l=21.93u b=0
XRap8 outp8 outp9 avss rppd w=2u l=21.93u b=0
XRan8 outn8 outn9 avss rppd w=2u l=21.93u b=0
XRap9 outp9 outp10 avss rppd w=2u l=21.93u b=0
XRan9 outn9 outn10 avss rppd w=2u l=21.93u b=0
XRap10 outp10 outp11 avss rppd w=2u l=21.93u b=0
XRan10 outn10 outn11 avss rppd w=2u l=21.93u b=0
XRap11 outp11 outp12 avss rppd w=2u l=21.93u b=0
XRan11 outn11 outn12 avss rppd w=2u l=21.93u b=0
XRap12 outp12 outp13 avss rppd w=2u l=21.93u b=0
XRan12 outn12 outn13 avss rppd w=2u l=21.93u b=0
XRap13 outp13 outp14 avss rppd w=2u l=21.93u b=0
XRan13 outn13 outn14 avss rppd w=2u l=21.93u b=0
XRap14 outp14 outp15 avss rppd w=2u l=21.93u b=0
XRan14 outn14 outn15 avss rppd w=2u l=21.93u b=0
XRap15 outp15 outp16 avss rppd w=2u l=21.93u b=0
XRan15 outn15 outn16 avss rppd w=2u l=21.93u b=0

* crossed closure, end to end
* 12.6 kOhm of rsil, not rppd. The current that the missing neighbours would
* carry scales with the preamps' slope, which falls as 1/T in weak
* inversion. rsil's +3100 ppm/K makes the closure follow it, so the end
* preamps cross within 0.10 LSB of x = 0 and 64 at the three corners in the
* nominal sweeps. It was 13.6 kOhm before the bleed sources on the outputs,
* which take 10% off a saturated preamp's swing, and so off the closure's
* current. The PCell has no bends, so each closure is 12 straight
* segments in series, as drawn and as extracted, which also spreads the body
* capacitance along the chain.
XRtp1 outp0 closurep1 avss rsil w=0.5u l=76.5u b=0
XRtp2 closurep1 closurep2 avss rsil w=0.5u l=76.5u b=0
XRtp3 closurep2 closurep3 avss rsil w=0.5u l=76.5u b=0
XRtp4 closurep3 closurep4 avss rsil w=0.5u l=76.5u b=0
XRtp5 closurep4 closurep5 avss rsil w=0.5u l=76.5u b=0
XRtp6 closurep5 closurep6 avss rsil w=0.5u l=76.5u b=0
XRtp7 closurep6 closurep7 avss rsil w=0.5u l=76.5u b=0
XRtp8 closurep7 closurep8 avss rsil w=0.5u l=76.5u b=0
XRtp9 closurep8 closurep9 avss rsil w=0.5u l=76.5u b=0
XRtp10 closurep9 closurep10 avss rsil w=0.5u l=76.5u b=0
XRtp11 closurep10 closurep11 avss rsil w=0.5u l=76.5u b=0
XRtp12 closurep11 outn16 avss rsil w=0.5u l=76.5u b=0
XRtn1 outn0 closuren1 avss rsil w=0.5u l=76.5u b=0
XRtn2 closuren1 closuren2 avss rsil w=0.5u l=76.5u b=0
XRtn3 closuren2 closuren3 avss rsil w=0.5u l=76.5u b=0
XRtn4 closuren3 closuren4 avss rsil w=0.5u l=76.5u b=0
XRtn5 closuren4 closuren5 avss rsil w=0.5u l=76.5u b=0
XRtn6 closuren5 closuren6 avss rsil w=0.5u l=76.5u b=0
XRtn7 closuren6 closuren7 avss rsil w=0.5u l=76.5u b=0
XRtn8 closuren7 closuren8 avss rsil w=0.5u l=76.5u b=0
XRtn9 closuren8 closuren9 avss rsil w=0.5u l=76.5u b=0
XRtn10 closuren9 closuren10 avss rsil w=0.5u l=76.5u b=0
XRtn11 closuren10 closuren11 avss rsil w=0.5u l=76.5u b=0
XRtn12 closuren11 outp16 avss rsil w=0.5u l=76.5u b=0

* bias pull-down in power-down
XMoff bias pd avss avss sg13_lv_nmos w=2u l=0.13u $ pulls the local bias line to AVSS, only leakage to hold
.ends vibfa_preamp_array
