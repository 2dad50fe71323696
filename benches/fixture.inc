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

* comparator latches decided at the operating point
* With CLK low the set-reset latches hold, and the operating point leaves each
* one balanced at mid-supply. In a mismatch draw one of them can tip over about
* 1 ns into the run, and the time step then fails with "timestep too small".
* Each latch therefore starts with outp low, as after a decision of 0.
.ic v(fine0)=0 v(fine1)=0 v(fine2)=0 v(fine3)=0 v(fine4)=0 v(fine5)=0
.ic v(fine6)=0 v(fine7)=0 v(fine8)=0 v(fine9)=0 v(fine10)=0 v(fine11)=0
.ic v(coarse1)=0 v(coarse2)=0 v(coarse3)=0 v(coarse4)=0 v(coarse5)=0
