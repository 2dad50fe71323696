* VIBFA coarse delay stage
.subckt vibfa_coarse_delay inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 inp5 inn5
+ outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 bias pd pdb avdd avss

* channel 1
XMa1 outn1 inp1 s1 avss sg13_lv_nmos w=6u l=0.5u ng=2 $ moderate inversion, gain near one, small load on the preamp
XMb1 outp1 inn1 s1 avss sg13_lv_nmos w=6u l=0.5u ng=2 $ as XMa1
XMt1 s1 bias foot avss sg13_lv_nmos w=7.5u l=4u ng=10 $ 75 uA, ten unit fingers of the fold reference, about half a folder tail
XRp1 avdd outp1 avss rppd w=2u l=6.6u b=0 $ 890 Ohm, an estimated 50 ps with the comparator and wire, near the fine path
XRn1 avdd outn1 avss rppd w=2u l=6.6u b=0 $ as XRp1

* channel 2
XMa2 outn2 inp2 s2 avss sg13_lv_nmos w=6u l=0.5u ng=2 $ as XMa1
XMb2 outp2 inn2 s2 avss sg13_lv_nmos w=6u l=0.5u ng=2 $ as XMa1
XMt2 s2 bias foot avss sg13_lv_nmos w=7.5u l=4u ng=10 $ as XMt1
XRp2 avdd outp2 avss rppd w=2u l=6.6u b=0 $ as XRp1
XRn2 avdd outn2 avss rppd w=2u l=6.6u b=0 $ as XRp1

* channel 3
XMa3 outn3 inp3 s3 avss sg13_lv_nmos w=6u l=0.5u ng=2 $ as XMa1
XMb3 outp3 inn3 s3 avss sg13_lv_nmos w=6u l=0.5u ng=2 $ as XMa1
XMt3 s3 bias foot avss sg13_lv_nmos w=7.5u l=4u ng=10 $ as XMt1
XRp3 avdd outp3 avss rppd w=2u l=6.6u b=0 $ as XRp1
XRn3 avdd outn3 avss rppd w=2u l=6.6u b=0 $ as XRp1

* channel 4
XMa4 outn4 inp4 s4 avss sg13_lv_nmos w=6u l=0.5u ng=2 $ as XMa1
XMb4 outp4 inn4 s4 avss sg13_lv_nmos w=6u l=0.5u ng=2 $ as XMa1
XMt4 s4 bias foot avss sg13_lv_nmos w=7.5u l=4u ng=10 $ as XMt1
XRp4 avdd outp4 avss rppd w=2u l=6.6u b=0 $ as XRp1
XRn4 avdd outn4 avss rppd w=2u l=6.6u b=0 $ as XRp1

* channel 5
XMa5 outn5 inp5 s5 avss sg13_lv_nmos w=6u l=0.5u ng=2 $ as XMa1
XMb5 outp5 inn5 s5 avss sg13_lv_nmos w=6u l=0.5u ng=2 $ as XMa1
XMt5 s5 bias foot avss sg13_lv_nmos w=7.5u l=4u ng=10 $ as XMt1
XRp5 avdd outp5 avss rppd w=2u l=6.6u b=0 $ as XRp1
XRn5 avdd outn5 avss rppd w=2u l=6.6u b=0 $ as XRp1

* footer
* The bias generator alone pulls the fold bias line to AVSS in power-down, so
* the pd port is left unconnected here.
XMfoot foot pdb avss avss sg13_lv_nmos w=15u l=0.13u ng=2 $ 25 uA/um like every footer, so the tails see the reference's source drop
.ends vibfa_coarse_delay
