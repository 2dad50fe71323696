* two-finger pair, a dummy and floating metal, in Magic's form
.subckt pair inp inn outp outn tail avdd avss
X0 outn inp tail avss sg13_lv_nmos ad=2p pd=12u as=3p ps=14u w=10u l=0.5u pre_layout=0
X1 tail inp outn avss sg13_lv_nmos ad=3p pd=14u as=2p ps=12u w=10u l=0.5u pre_layout=0
X2 outp inn tail avss sg13_lv_nmos ad=2p pd=12u as=3p ps=14u w=10u l=0.5u pre_layout=0
X3 avss avss avss avss sg13_lv_nmos ad=2p pd=12u as=0.5n ps=4m w=10u l=0.5u pre_layout=0
X4 outp inn tail avss sg13_lv_nmos ad=2p pd=12u as=3p ps=14u w=10u l=1u pre_layout=0
X5 avdd outp avss rppd l=10u w=2u b=0
Cw0 outp outn 2f
Cw1 outp float1 4f
Cw2 float1 outn 4f
Cw3 inp inn 0.1f
Cw4 outp avss 5f
Cw5 outp avss 1f
.ends
