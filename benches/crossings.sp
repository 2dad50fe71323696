* VIBFA crossings: DC sweep of the twelve fine signals with CLK low
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 dvdd=1.2
.include ../spice/vibfa_core.sp
.include fixture.inc

* clock held low, converter on
Vclk clk 0 0
Vpd pd 0 0
Vx x 0 32

.control
dc Vx -0.5 64.5 0.05
set wr_singlescale
set wr_vecnames
wrdata crossings.txt v(x) v(xcore.finep0) v(xcore.finep1) v(xcore.finep2) v(xcore.finep3)
+ v(xcore.finep4) v(xcore.finep5) v(xcore.finep6) v(xcore.finep7) v(xcore.finep8) v(xcore.finep9)
+ v(xcore.finep10) v(xcore.finep11) v(xcore.finen0) v(xcore.finen1) v(xcore.finen2) v(xcore.finen3)
+ v(xcore.finen4) v(xcore.finen5) v(xcore.finen6) v(xcore.finen7) v(xcore.finen8) v(xcore.finen9)
+ v(xcore.finen10) v(xcore.finen11)
.endc
.end
