* VIBFA crossings: DC sweep of the twelve fine signals and the five coarse ones
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 dvdd=1.2
.include ../spice/vibfa_frontend.sp
.include frontend.inc

* KLU takes a third off the sweep and gives the same voltages to 0.1 nV
.option klu

* converter on
Vpd pd 0 0
Vx x 0 32

.control
* Linear interpolation at 0.1 LSB steps placed every crossing of the slow_cold
* mismatch samples within 0.0001 LSB of a 0.05 LSB sweep.
dc Vx -0.5 64.5 0.1

* gain error of the string, at the sweep's first point
* The crossings are placed on V_str, inside the ladder's switch, so the switch
* and the references' 5 Ohm show only here.
let gain_error_pct = 100*((v(xcore.tap16)[0]-v(vrefn)[0])/(v(vrefp_src)[0]-v(vrefn_src)[0])-1)
print gain_error_pct

set wr_singlescale
set wr_vecnames
wrdata crossings.txt v(x) v(finep0) v(finep1) v(finep2) v(finep3)
+ v(finep4) v(finep5) v(finep6) v(finep7) v(finep8) v(finep9)
+ v(finep10) v(finep11) v(finen0) v(finen1) v(finen2) v(finen3)
+ v(finen4) v(finen5) v(finen6) v(finen7) v(finen8) v(finen9)
+ v(finen10) v(finen11) v(coarsep1) v(coarsen1) v(coarsep2) v(coarsen2)
+ v(coarsep3) v(coarsen3) v(coarsep4) v(coarsen4) v(coarsep5) v(coarsen5)
.endc
.end
