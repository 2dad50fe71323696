* Clock buffer and 17 comparators on one clock net, as in the core
* The deck supplies clk_src, pd_src, inp_src and inn_src, the fine inputs. The
* five coarse comparators take the same difference at their own common mode.

* common modes of the core at x = 32, from the noise bench's operating point
*   corner        fine      coarse
*   typical       0.974 V   1.165 V
*   slow_cold     0.859 V   1.046 V
*   fast_hot      1.096 V   1.284 V
*   ff_lowv_hot   0.879 V   1.048 V
* slow_cold and ff_lowv_hot share 1.08 V, so the temperature tells them apart.
* Other corners take the row of their supply (at 1.08 V, of the nearer temperature).
* vcm serves decks that set their inputs from a parameter, which cannot see
* the temperature.
Bcm_fine cm_fine 0 V = {vdd} < 1.1 ? (temper < 30 ? 0.859 : 0.879) : ({vdd} > 1.25 ? 1.096 : 0.974)
Bcm_coarse cm_coarse 0 V = {vdd} < 1.1 ? (temper < 30 ? 1.046 : 1.048) : ({vdd} > 1.25 ? 1.284 : 1.165)
.param vcm = {vdd < 1.1 ? 0.859 : (vdd > 1.25 ? 1.096 : 0.974)}
.param rsrc=800
Ecoarse_inp coarse_inp_src inp_src cm_coarse cm_fine 1
Ecoarse_inn coarse_inn_src inn_src cm_coarse cm_fine 1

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

* twelve fine comparators, the first the one measured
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

* five coarse comparators, the first the one measured
Xcoarse coarse_inp_src coarse_inn_src clkc coarse_outp coarse_outn bias_fold pd pdb avdd dvdd loaded_comparator
Xcoarse_load1 coarse_inp_src coarse_inn_src clkc c1p c1n bias_fold pd pdb avdd dvdd loaded_comparator
Xcoarse_load2 coarse_inp_src coarse_inn_src clkc c2p c2n bias_fold pd pdb avdd dvdd loaded_comparator
Xcoarse_load3 coarse_inp_src coarse_inn_src clkc c3p c3n bias_fold pd pdb avdd dvdd loaded_comparator
Xcoarse_load4 coarse_inp_src coarse_inn_src clkc c4p c4n bias_fold pd pdb avdd dvdd loaded_comparator
