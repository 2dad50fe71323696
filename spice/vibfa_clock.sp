* Clock buffer, a NAND with pdb and three tapered inverters, one output net to all comparators
.subckt vibfa_clock clk pdb clkc dvdd avss

* first stage a NAND with pdb
* Power-down holds the comparators in precharge. Clocked with both inputs
* at AVDD they regenerate from exact balance at every edge, which is
* pointless power and stalled the simulator.
XMN1 c1 clk n1 avss sg13_lv_nmos w=1u l=0.13u $ two in series, twice the inverter's width
XMN1b n1 pdb avss avss sg13_lv_nmos w=1u l=0.13u $ as XMN1
XMP1 c1 clk dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ as wide as the inverter's, so the rising clock edge keeps its delay
XMP1b c1 pdb dvdd dvdd sg13_lv_pmos w=1u l=0.13u $ pulls c1 high in power-down, so clkc stays low
XMN2 c2 c1 avss avss sg13_lv_nmos w=1.5u l=0.13u $ taper of three
XMP2 c2 c1 dvdd dvdd sg13_lv_pmos w=3u l=0.13u ng=2 $ twice the NMOS
XMN3 c3 c2 avss avss sg13_lv_nmos w=4.5u l=0.13u ng=2 $ taper of three
XMP3 c3 c2 dvdd dvdd sg13_lv_pmos w=9u l=0.13u ng=4 $ twice the NMOS
XMN4 clkc c3 avss avss sg13_lv_nmos w=12u l=0.13u ng=6 $ drives the 17 comparators' clock inputs and the wire on one net
XMP4 clkc c3 dvdd dvdd sg13_lv_pmos w=24u l=0.13u ng=12 $ twice the NMOS

.ends vibfa_clock
