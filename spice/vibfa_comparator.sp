* StrongARM latch behind a resistive-load pre-amplifier, NOR set-reset latch
.subckt vibfa_comparator inp inn clk bias pd pdb outp outn avdd dvdd avss

* first gain stage
XMa pren1 inp ptail1 avss sg13_lv_nmos w=11u l=0.5u ng=4 $ 5.5 um^2, the most gate the 40 fF input budget allows; it sets most of the offset
XMb prep1 inn ptail1 avss sg13_lv_nmos w=11u l=0.5u ng=4 $ matches XMa
XMna prep1 inp prep1 avss sg13_lv_nmos w=5.5u l=0.13u ng=4 $ cancels the Miller charge of XMa's drain overlap, which added 14 fF
XMnb pren1 inn pren1 avss sg13_lv_nmos w=5.5u l=0.13u ng=4 $ as XMna
XMt1 ptail1 bias pfoot avss sg13_lv_nmos w=3u l=4u ng=4 $ 30 uA, four unit fingers of the fold reference. A single 3 um finger ran 14% under its share against the reference's 7.5 um fingers at slow_cold
XRp1 avdd prep1 avss rppd w=1u l=72u b=0 $ about 18 kOhm; the gain is gm/Id times this drop, so it takes the 0.28 V the StrongARM's common mode can spare
XRn1 avdd pren1 avss rppd w=1u l=72u b=0 $ as XRp1

* second gain stage
XMc pren prep1 ptail2 avss sg13_lv_nmos w=4u l=0.5u ng=2 $ 2 um^2, its offset is divided by the first stage's gain
XMd prep pren1 ptail2 avss sg13_lv_nmos w=4u l=0.5u ng=2 $ matches XMc
XMt2 ptail2 bias pfoot avss sg13_lv_nmos w=3u l=4u ng=4 $ as XMt1
XRp2 avdd prep avss rppd w=1u l=72u b=0 $ as XRp1
XRn2 avdd pren avss rppd w=1u l=72u b=0 $ as XRp1

* power-down
* The bias generator alone pulls the fold bias line to AVSS in power-down, so
* the pd port is left unconnected here.
XMpf pfoot pdb avss avss sg13_lv_nmos w=2.4u l=0.13u $ 25 uA/um, as the other blocks' footers

* tail and input pair
XMT tail clk avss avss sg13_lv_nmos w=4u l=0.13u ng=2 $ minimum length for a fast first phase, the only device between AVDD and AVSS with CLK low
XM1 sp prep tail avss sg13_lv_nmos w=6u l=0.5u ng=2 $ 3 um^2, its offset is divided by the two stages' gain
XM2 sn pren tail avss sg13_lv_nmos w=6u l=0.5u ng=2 $ matches XM1

* cross-coupled pairs
XM3 xn xp sp avss sg13_lv_nmos w=10u l=0.4u ng=4 $ 4 um^2, its offset reaches the input at a gain of about 1.4
XM4 xp xn sn avss sg13_lv_nmos w=10u l=0.4u ng=4 $ matches XM3
XM5 xn xp avdd avdd sg13_lv_pmos w=8u l=0.25u ng=4 $ 2 um^2, short so the losing node recovers fast and releases its NOR input
XM6 xp xn avdd avdd sg13_lv_pmos w=8u l=0.25u ng=4 $ matches XM5

* precharge while CLK is low
XM7 xn clk avdd avdd sg13_lv_pmos w=1u l=0.13u $ resets the output node well inside half a period
XM8 xp clk avdd avdd sg13_lv_pmos w=1u l=0.13u $ matches XM7
XM9 sp clk avdd avdd sg13_lv_pmos w=1u l=0.13u $ clears the pair's drain so no decision carries over
XM10 sn clk avdd avdd sg13_lv_pmos w=1u l=0.13u $ matches XM9

* buffers, so the latch nodes see the same load whatever the held state
XM11 an xn avss avss sg13_lv_nmos w=0.5u l=0.13u $ small load on the latch node
XM12 an xn dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ weak against the NMOS, so the common dip of xn does not trip it
XM13 ap xp avss avss sg13_lv_nmos w=0.5u l=0.13u $ mirror of XM11
XM14 ap xp dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u $ mirror of XM12

* set-reset latch of NOR gates
XM15 outn an avss avss sg13_lv_nmos w=0.6u l=0.13u $ pulls outn down as soon as the buffer rises
XM16 outn outp avss avss sg13_lv_nmos w=0.6u l=0.13u $ holding device, same as XM15
XM17 outn outp qn dvdd sg13_lv_pmos w=1.5u l=0.13u $ two in series, wide enough to drive the output load
XM18 qn an dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u $ same as XM17
XM19 outp ap avss avss sg13_lv_nmos w=0.6u l=0.13u $ mirror of XM15
XM20 outp outn avss avss sg13_lv_nmos w=0.6u l=0.13u $ mirror of XM16
XM21 outp outn qp dvdd sg13_lv_pmos w=1.5u l=0.13u $ mirror of XM17
XM22 qp ap dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u $ mirror of XM18

.ends vibfa_comparator
