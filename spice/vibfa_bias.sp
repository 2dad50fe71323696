* VIBFA bias generator
.subckt vibfa_bias ibias pd pdb bias_pre bias_fold avdd avss

* power-down inverter
XMinv_n pdb pd avss avss sg13_lv_nmos w=4u l=0.13u ng=2 $ drives about 0.7 pF of footer gates
XMinv_p pdb pd avdd avdd sg13_lv_pmos w=8u l=0.13u ng=4 $ twice the NMOS

* preamp reference from IBIAS
* The reference is a plain diode. Its VDS equals its VGS, about 0.48 V at
* typical, which lies inside the tails' 0.45 to 0.70 V. A cascode would hold it
* lower than the tails, where the L=1u devices' DIBL gave 20% more tail current.
XMsw ibias pdb bias_pre avss sg13_lv_nmos w=100u l=0.13u ng=4 $ cuts the reference in power-down, sits above the gate node so only the pin sees its drop. 23 mV at slow_cold, where its VGS is only 0.55 V
XMref bias_pre bias_pre ref_foot avss sg13_lv_nmos w=10u l=1u $ unit of the preamp tails, 100 uA, L=1u for output resistance and matching
XMref_foot ref_foot pdb avss avss sg13_lv_nmos w=4u l=0.13u $ 25 uA/um, so the reference sees the tails' footer drop; without it they ran 18% low
XMpre_off bias_pre pd avss avss sg13_lv_nmos w=2u l=0.13u $ pulls the line to AVSS in power-down against nothing but the diode

* copy to the fold branch through a PMOS mirror
XMcopy pgate bias_pre copy_foot avss sg13_lv_nmos w=45u l=1u ng=6 $ 450 uA nominal, 4.5 times the reference
XMcopy_foot copy_foot pdb avss avss sg13_lv_nmos w=18u l=0.13u ng=2 $ 25 uA/um, as XMref_foot
XMp1 pgate pgate avdd avdd sg13_lv_pmos w=60u l=1u ng=6 $ long for mirror accuracy, VSG about 0.6 V
XMp2 bias_fold pgate avdd avdd sg13_lv_pmos w=60u l=1u ng=6 $ as XMp1
XMp_off pgate pdb avdd avdd sg13_lv_pmos w=2u l=0.13u $ turns the PMOS mirror off in power-down

* fold reference
XMfref bias_fold bias_fold fold_foot avss sg13_lv_nmos w=45u l=4u ng=60 $ 450 uA in 60 unit fingers of 0.75u/4u, from which every tail on the line is built. The line carries about 17 pF of tail gates, and 150 uA took 124 ns to bring it within 1% at slow_cold
XMfold_foot fold_foot pdb avss avss sg13_lv_nmos w=18u l=0.13u ng=2 $ 25 uA/um, as XMref_foot
XMfold_off bias_fold pd avss avss sg13_lv_nmos w=2u l=0.13u $ as XMpre_off
.ends vibfa_bias
