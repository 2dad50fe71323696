* Double-tail latch comparator with NAND set-reset latch
.subckt vibfa_comparator inp inn clk outp outn avdd dvdd avss

* first stage, integrates the input on dp and dn
XMT1 tail clk avss avss sg13_lv_nmos w=0.4u l=0.13u $ small current, slow integration gives the first stage its gain
XM1 dp inp tail avss sg13_lv_nmos w=8u l=0.25u ng=4 $ 2 um^2 for offset, wide for gm per current
XM2 dn inn tail avss sg13_lv_nmos w=8u l=0.25u ng=4 $ matches XM1
XM3 dp clk avdd avdd sg13_lv_pmos w=1u l=0.13u $ precharge well inside half a period
XM4 dn clk avdd avdd sg13_lv_pmos w=1u l=0.13u $ matches XM3

* local inverted clock for the second stage tail
XM5 clkb clk avss avss sg13_lv_nmos w=0.5u l=0.13u $ drives one tail gate only
XM6 clkb clk avdd avdd sg13_lv_pmos w=1u l=0.13u $ on AVDD so the tail gate sits at its source when off

* second stage latch, outputs held low while dp and dn are high
XMT2 top clkb avdd avdd sg13_lv_pmos w=4u l=0.13u ng=2 $ regeneration current for the slow_cold delay, minimum length
XM7 lp ln top avdd sg13_lv_pmos w=2u l=0.4u $ 0.8 um^2, this pair sees the least first stage gain
XM8 ln lp top avdd sg13_lv_pmos w=2u l=0.4u $ matches XM7
XM9 lp ln avss avss sg13_lv_nmos w=1u l=0.2u $ small, its offset is divided by about 20
XM10 ln lp avss avss sg13_lv_nmos w=1u l=0.2u $ matches XM9
XM11 lp dp avss avss sg13_lv_nmos w=2u l=0.4u $ releases lp first when inp is higher, 0.8 um^2 for offset
XM12 ln dn avss avss sg13_lv_nmos w=2u l=0.4u $ matches XM11

* buffers, so the latch nodes see the same load whatever the held state
XM13 bp lp avss avss sg13_lv_nmos w=0.4u l=0.13u $ weak, trips only once lp is well up
XM14 bp lp dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ strong against XM13 for a high threshold
XM15 bn ln avss avss sg13_lv_nmos w=0.4u l=0.13u $ mirror of XM13
XM16 bn ln dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ mirror of XM14

* set-reset latch of NAND gates
XM17 outp bp dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ pulls outp up as soon as bp falls
XM18 outp outn dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ holding device, same as XM17
XM19 outp outn sp avss sg13_lv_nmos w=1u l=0.13u $ two in series, wide enough for the output load
XM20 sp bp avss avss sg13_lv_nmos w=1u l=0.13u $ same as XM19
XM21 outn bn dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ mirror of XM17
XM22 outn outp dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ mirror of XM18
XM23 outn outp sn avss sg13_lv_nmos w=1u l=0.13u $ mirror of XM19
XM24 sn bn avss avss sg13_lv_nmos w=1u l=0.13u $ mirror of XM20

.ends vibfa_comparator
