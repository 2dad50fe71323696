* VIBFA testbench fixture: sources and the front end alone
* For DC benches. The comparators and the clock buffer draw no DC current from
* the nodes they load, so a DC sweep gives the same crossings without them, in
* a sixth of the time.
.include sources.inc

* input drive
* The steps are placed on V_str, the string voltage measured inside the switch.
Binp vinp_src 0 V = {vcm} + 0.5*(v(x)-32)/32*(v(xcore.tap16)-v(vrefn))
Binn vinn_src 0 V = {vcm} - 0.5*(v(x)-32)/32*(v(xcore.tap16)-v(vrefn))
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* front end
Xcore vinp vinn vrefp vrefn ibias pd
+ finep0 finep1 finep2 finep3 finep4 finep5 finep6 finep7 finep8 finep9 finep10 finep11
+ finen0 finen1 finen2 finen3 finen4 finen5 finen6 finen7 finen8 finen9 finen10 finen11
+ coarsep1 coarsen1 coarsep2 coarsen2 coarsep3 coarsen3 coarsep4 coarsen4 coarsep5 coarsen5
+ bias_fold pdb avdd 0 vibfa_frontend
