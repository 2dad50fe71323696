* VIBFA coarse delay stage
.subckt vibfa_coarse_delay inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5
+ outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 bias pd pdb avdd avss

* one pair per channel, the folder's pair device
* Half a folder tail and twice its load give the folder's gain and a pole
* near the fine path's.
XMa1 outn1 inp1 s1 avss sg13_lv_nmos w=6u l=0.5u ng=2
XMb1 outp1 inn1 s1 avss sg13_lv_nmos w=6u l=0.5u ng=2
XMt1 s1 bias foot avss sg13_lv_nmos w=7.85u l=1u
XRp1 avdd outp1 avss rppd w=2u l=6.6u b=0
XRn1 avdd outn1 avss rppd w=2u l=6.6u b=0

XMa2 outn2 inp2 s2 avss sg13_lv_nmos w=6u l=0.5u ng=2
XMb2 outp2 inn2 s2 avss sg13_lv_nmos w=6u l=0.5u ng=2
XMt2 s2 bias foot avss sg13_lv_nmos w=7.85u l=1u
XRp2 avdd outp2 avss rppd w=2u l=6.6u b=0
XRn2 avdd outn2 avss rppd w=2u l=6.6u b=0

XMa3 outn3 inp3 s3 avss sg13_lv_nmos w=6u l=0.5u ng=2
XMb3 outp3 inn3 s3 avss sg13_lv_nmos w=6u l=0.5u ng=2
XMt3 s3 bias foot avss sg13_lv_nmos w=7.85u l=1u
XRp3 avdd outp3 avss rppd w=2u l=6.6u b=0
XRn3 avdd outn3 avss rppd w=2u l=6.6u b=0

XMa4 outn4 inp4 s4 avss sg13_lv_nmos w=6u l=0.5u ng=2
XMb4 outp4 inn4 s4 avss sg13_lv_nmos w=6u l=0.5u ng=2
XMt4 s4 bias foot avss sg13_lv_nmos w=7.85u l=1u
XRp4 avdd outp4 avss rppd w=2u l=6.6u b=0
XRn4 avdd outn4 avss rppd w=2u l=6.6u b=0

XMa5 outn5 inp5 s5 avss sg13_lv_nmos w=6u l=0.5u ng=2
XMb5 outp5 inn5 s5 avss sg13_lv_nmos w=6u l=0.5u ng=2
XMt5 s5 bias foot avss sg13_lv_nmos w=7.85u l=1u
XRp5 avdd outp5 avss rppd w=2u l=6.6u b=0
XRn5 avdd outn5 avss rppd w=2u l=6.6u b=0

* footer, 0.4 mA at under 10 mV
XMfoot foot pdb avss avss sg13_lv_nmos w=20u l=0.13u ng=2

* bias pull-down in power-down
XMoff bias pd avss avss sg13_lv_nmos w=1u l=0.13u
.ends vibfa_coarse_delay
