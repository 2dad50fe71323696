* Clock buffer and 17 comparators on one clock net, as in the core
* The deck supplies clk_src, pd_src, inp_src and inn_src.

* fine common mode in an operating point of the core at x = 30.5: 0.957 V
* typical, 0.921 V slow_cold, 1.075 V fast_hot. The coarse inputs sit near
* 1.16 V at typical; run with --at vcm=1.16 for them.
.param vcm = {vdd < 1.1 ? 0.92 : (vdd > 1.25 ? 1.075 : 0.96)}
.param rsrc=800

* supplies apart, each through 0.5 Ohm
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 0.5
Vdvdd dvdd_src 0 {dvdd}
Rdvdd dvdd_src dvdd 0.5
Vdclk dclk_src 0 {dvdd}
Rdclk dclk_src dclk 0.5
Vabias abias_src 0 {vdd}
Rabias abias_src abias 0.5

* 100 uA into IBIAS from a PMOS mirror, as in the converter's fixture
Vibias_sup ibias_sup 0 {vdd}
Iibias_ref ibias_gate 0 100u
XMibias_diode ibias_gate ibias_gate ibias_sup ibias_sup sg13_lv_pmos w=20u l=2u ng=2
XMibias_out ibias ibias_gate ibias_sup ibias_sup sg13_lv_pmos w=20u l=2u ng=2
Ribias ibias 0 1meg
Xbias ibias pd pdb bias_pre bias_fold abias 0 vibfa_bias
Cw_bias_fold bias_fold 0 100f
Rpd pd_src pd 50

* clock through 50 Ohm into the buffer, spine wire on its output
Rclk clk_src clk 50
Xclock clk pdb clkc dclk 0 vibfa_clock
Cw_clkc clkc 0 100f

* each comparator with its own source resistance and the wire to the encoder
.subckt loaded_comparator inp_src inn_src clk outp outn bias pd pdb avdd dvdd
Rinp inp_src inp {rsrc}
Rinn inn_src inn {rsrc}
Xcomparator inp inn clk bias pd pdb outp outn avdd dvdd 0 vibfa_comparator
Cw_outp outp 0 40f
.ends loaded_comparator

Xdut inp_src inn_src clkc outp outn bias_fold pd pdb avdd dvdd loaded_comparator
Xload1 inp_src inn_src clkc o1p o1n bias_fold pd pdb avdd dvdd loaded_comparator
Xload2 inp_src inn_src clkc o2p o2n bias_fold pd pdb avdd dvdd loaded_comparator
Xload3 inp_src inn_src clkc o3p o3n bias_fold pd pdb avdd dvdd loaded_comparator
Xload4 inp_src inn_src clkc o4p o4n bias_fold pd pdb avdd dvdd loaded_comparator
Xload5 inp_src inn_src clkc o5p o5n bias_fold pd pdb avdd dvdd loaded_comparator
Xload6 inp_src inn_src clkc o6p o6n bias_fold pd pdb avdd dvdd loaded_comparator
Xload7 inp_src inn_src clkc o7p o7n bias_fold pd pdb avdd dvdd loaded_comparator
Xload8 inp_src inn_src clkc o8p o8n bias_fold pd pdb avdd dvdd loaded_comparator
Xload9 inp_src inn_src clkc o9p o9n bias_fold pd pdb avdd dvdd loaded_comparator
Xload10 inp_src inn_src clkc o10p o10n bias_fold pd pdb avdd dvdd loaded_comparator
Xload11 inp_src inn_src clkc o11p o11n bias_fold pd pdb avdd dvdd loaded_comparator
Xload12 inp_src inn_src clkc o12p o12n bias_fold pd pdb avdd dvdd loaded_comparator
Xload13 inp_src inn_src clkc o13p o13n bias_fold pd pdb avdd dvdd loaded_comparator
Xload14 inp_src inn_src clkc o14p o14n bias_fold pd pdb avdd dvdd loaded_comparator
Xload15 inp_src inn_src clkc o15p o15n bias_fold pd pdb avdd dvdd loaded_comparator
Xload16 inp_src inn_src clkc o16p o16n bias_fold pd pdb avdd dvdd loaded_comparator
