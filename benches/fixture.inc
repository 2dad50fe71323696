* VIBFA testbench fixture: sources and the core
* The bench supplies v(x), the input position in LSB, and the CLK and PD sources.
.include sources.inc

* input drive
* The steps are placed on V_str, the string voltage measured inside the switch.
Binp vinp_src 0 V = {vcm} + 0.5*(v(x)-32)/32*(v(xcore.xfront.tap16)-v(vrefn))
Binn vinn_src 0 V = {vcm} - 0.5*(v(x)-32)/32*(v(xcore.xfront.tap16)-v(vrefn))
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* converter core
Xcore vinp vinn vrefp vrefn ibias clk pd
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ coarse1 coarse2 coarse3 coarse4 coarse5 avdd dvdd 0 vibfa_core
