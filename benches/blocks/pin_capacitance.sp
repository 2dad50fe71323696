* VIBFA pin capacitances: each input pin's small-signal admittance at 100 MHz
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2 dvdd=1.2 vcm=0.8
.include ../../spice/vibfa_core.sp

* supplies
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* pins at their operating points, mid-scale input, converter on, CLK low
* IBIAS takes its 100 uA from a current source, so its admittance is read as
* the inverse of the pin's impedance.
Vvinp vinp 0 dc {vcm} ac 0
Vvinn vinn 0 dc {vcm} ac 0
Vvrefp vrefp 0 dc {vcm+0.2} ac 0
Vvrefn vrefn 0 dc {vcm-0.2} ac 0
Iibias 0 ibias dc 100u ac 0
Vclk clk 0 dc 0 ac 0
Vpd pd 0 dc 0 ac 0

Xcore vinp vinn vrefp vrefn ibias clk pd
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ coarse1 coarse2 coarse3 coarse4 coarse5 avdd dvdd 0 vibfa_core

.control
let omega = 2 * pi * 100e6

* one pin at a time
foreach pin vinp vinn vrefp vrefn clk pd
  alter v$pin acmag = 1
  ac lin 1 100meg 100meg
  let capacitance_ff_$pin = -1e15 * imag(i(v$pin)) / omega
  print capacitance_ff_$pin
  alter v$pin acmag = 0
  destroy all
end

* differential input, half a volt on each side in opposite phase
alter vvinp acmag = 0.5
alter vvinn acmag = 0.5
alter vvinn acphase = 180
ac lin 1 100meg 100meg
let capacitance_ff_differential = -1e15 * imag(i(vvinp)) / omega
print capacitance_ff_differential
alter vvinp acmag = 0
alter vvinn acmag = 0
destroy all

* IBIAS
alter iibias acmag = 1
ac lin 1 100meg 100meg
let admittance = 1 / v(ibias)
let capacitance_ff_ibias = 1e15 * imag(admittance) / omega
let resistance_ohm_ibias = 1 / real(admittance)
print capacitance_ff_ibias resistance_ohm_ibias
.endc
.end
