* VIBFA folding amplifier, 6 signal pairs
.subckt vibfa_folder6 inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5 bias pd pdb outp outn avdd avss

* signal pairs, alternating in polarity
* 20u/0.25u runs in weak inversion, so each pair switches within about
* six LSB of its crossing and the folds come out nearly sinusoidal
XMa0 outn inp0 s0 avss sg13_lv_nmos w=20u l=0.25u ng=2
XMb0 outp inn0 s0 avss sg13_lv_nmos w=20u l=0.25u ng=2
XMa1 outp inp1 s1 avss sg13_lv_nmos w=20u l=0.25u ng=2
XMb1 outn inn1 s1 avss sg13_lv_nmos w=20u l=0.25u ng=2
XMa2 outn inp2 s2 avss sg13_lv_nmos w=20u l=0.25u ng=2
XMb2 outp inn2 s2 avss sg13_lv_nmos w=20u l=0.25u ng=2
XMa3 outp inp3 s3 avss sg13_lv_nmos w=20u l=0.25u ng=2
XMb3 outn inn3 s3 avss sg13_lv_nmos w=20u l=0.25u ng=2
XMa4 outn inp4 s4 avss sg13_lv_nmos w=20u l=0.25u ng=2
XMb4 outp inn4 s4 avss sg13_lv_nmos w=20u l=0.25u ng=2
XMa5 outp inp5 s5 avss sg13_lv_nmos w=20u l=0.25u ng=2
XMb5 outn inn5 s5 avss sg13_lv_nmos w=20u l=0.25u ng=2

* fixed pairs
* The same devices as a signal pair keep the tail at the pair's VDS.
XMa6 outp avdd s6 avss sg13_lv_nmos w=20u l=0.25u ng=2
XMb6 outn avss s6 avss sg13_lv_nmos w=20u l=0.25u ng=2

* seven equal tails, 157 uA each
XMt0 s0 bias foot avss sg13_lv_nmos w=15.7u l=1u ng=2
XMt1 s1 bias foot avss sg13_lv_nmos w=15.7u l=1u ng=2
XMt2 s2 bias foot avss sg13_lv_nmos w=15.7u l=1u ng=2
XMt3 s3 bias foot avss sg13_lv_nmos w=15.7u l=1u ng=2
XMt4 s4 bias foot avss sg13_lv_nmos w=15.7u l=1u ng=2
XMt5 s5 bias foot avss sg13_lv_nmos w=15.7u l=1u ng=2
XMt6 s6 bias foot avss sg13_lv_nmos w=15.7u l=1u ng=2

* loads, 450 Ohm: 0.25 V drop at 550 uA
XRp avdd outp avss rppd w=4u l=6.6u b=0
XRn avdd outn avss rppd w=4u l=6.6u b=0

* footer, 1.1 mA at under 10 mV
XMfoot foot pdb avss avss sg13_lv_nmos w=50u l=0.13u ng=5

* bias pull-down in power-down
XMoff bias pd avss avss sg13_lv_nmos w=1u l=0.13u
.ends vibfa_folder6
