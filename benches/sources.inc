* VIBFA testbench sources: supplies, references and IBIAS
.param vcm=0.8 ibias_ua=100

* supplies through 0.5 Ohm
Vavdd avdd_src 0 {vdd}
Ravdd avdd_src avdd 0.5
Vdvdd dvdd_src 0 {dvdd}
Rdvdd dvdd_src dvdd 0.5

* buffered references through 5 Ohm
Vrefp vrefp_src 0 {vcm+0.2}
Rrefp vrefp_src vrefp 5
Vrefn vrefn_src 0 {vcm-0.2}
Rrefn vrefn_src vrefn 5

* IBIAS from a PMOS mirror on its own supply at AVDD's voltage
* In power-down the cut reference lets the pin rise to this supply, as on the chip.
Vibias_sup ibias_sup 0 {vdd}
Iibias_ref ibias_gate 0 {ibias_ua*1u}
XMibias_diode ibias_gate ibias_gate ibias_sup ibias_sup sg13_lv_pmos w=20u l=2u ng=2
XMibias_out ibias_src ibias_gate ibias_sup ibias_sup sg13_lv_pmos w=20u l=2u ng=2
Vibias_sense ibias_src ibias 0
Ribias ibias 0 1meg
Cibias ibias 0 1p
