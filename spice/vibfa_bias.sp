* VIBFA bias generator
.subckt vibfa_bias ibias pd pdb bias_pre bias_fold avdd avss

* power-down inverter
* pdb drives the footers of every block, about 0.8 pF of gate, within 1 ns
XMinv_n pdb pd avss avss sg13_lv_nmos w=4u l=0.13u ng=2
XMinv_p pdb pd avdd avdd sg13_lv_pmos w=8u l=0.13u ng=4

* preamp reference, IBIAS of 100 uA
* The switch cuts the reference in power-down. It sits above the gate node,
* so its resistance moves only the pin and never the bias line.
XMsw ibias pdb bias_pre avss sg13_lv_nmos w=10u l=0.13u
* The cascode has 8 times the reference's W/L and shares its gate. It holds
* the reference's drain near 0.2 V, the VDS of the tails.
XMcas bias_pre bias_pre dpre avss sg13_lv_nmos w=20u l=0.25u ng=2
XMref dpre bias_pre avss avss sg13_lv_nmos w=10u l=1u
XMpre_off bias_pre pd avss avss sg13_lv_nmos w=2u l=0.13u

* copy to the fold branch, 150 uA through a PMOS mirror
XMcp_cas pgate bias_pre dcp avss sg13_lv_nmos w=30u l=0.25u ng=3
XMcp dcp bias_pre avss avss sg13_lv_nmos w=15u l=1u ng=2
XMp1 pgate pgate avdd avdd sg13_lv_pmos w=20u l=1u ng=2
XMp2 bias_fold pgate avdd avdd sg13_lv_pmos w=20u l=1u ng=2
XMp_off pgate pdb avdd avdd sg13_lv_pmos w=2u l=0.13u

* fold reference, same cell as the preamp's at 1.5 times the width
XMfcas bias_fold bias_fold dfold avss sg13_lv_nmos w=30u l=0.25u ng=3
XMfref dfold bias_fold avss avss sg13_lv_nmos w=15u l=1u ng=2
XMfold_off bias_fold pd avss avss sg13_lv_nmos w=2u l=0.13u
.ends vibfa_bias
