* VIBFA folding amplifier with 5 signal pairs
.subckt vibfa_folder5 inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 inp4 inn4 bias pd pdb outp outn avdd avss

* signal pairs, alternating in polarity
XMa0 outn inp0 s0 avss sg13_lv_nmos w=40u l=0.5u ng=4 $ weak inversion at 78 uA, switches within about 6 LSB so the folds come out near sine waves, 20 um^2 for 0.87 mV VT sigma
XMb0 outp inn0 s0 avss sg13_lv_nmos w=40u l=0.5u ng=4 $ as XMa0
XMa1 outp inp1 s1 avss sg13_lv_nmos w=40u l=0.5u ng=4 $ as XMa0
XMb1 outn inn1 s1 avss sg13_lv_nmos w=40u l=0.5u ng=4 $ as XMa0
XMa2 outn inp2 s2 avss sg13_lv_nmos w=40u l=0.5u ng=4 $ as XMa0
XMb2 outp inn2 s2 avss sg13_lv_nmos w=40u l=0.5u ng=4 $ as XMa0
XMa3 outp inp3 s3 avss sg13_lv_nmos w=40u l=0.5u ng=4 $ as XMa0
XMb3 outn inn3 s3 avss sg13_lv_nmos w=40u l=0.5u ng=4 $ as XMa0
XMa4 outn inp4 s4 avss sg13_lv_nmos w=40u l=0.5u ng=4 $ as XMa0
XMb4 outp inn4 s4 avss sg13_lv_nmos w=40u l=0.5u ng=4 $ as XMa0

* fixed pairs, gates at the rails
* One pair to each output gives this folder the others' seven tails, so its
* gain and common mode match theirs.
XMa5 outp avdd s5 avss sg13_lv_nmos w=40u l=0.5u ng=4 $ a signal pair's device, so its tail sits at a switched pair's VDS
XMb5 outn avss s5 avss sg13_lv_nmos w=40u l=0.5u ng=4 $ off, keeps the drain loads equal
XMa6 outn avdd s6 avss sg13_lv_nmos w=40u l=0.5u ng=4 $ as XMa5, to the other output
XMb6 outp avss s6 avss sg13_lv_nmos w=40u l=0.5u ng=4 $ as XMb5

* seven equal tails
XMt0 s0 bias foot avss sg13_lv_nmos w=15.75u l=4u ng=21 $ 157.5 uA, 21 unit fingers of the fold reference, so the ratio holds at every corner. Six saturated tails set each fold crossing, so 63 um^2 and a 0.3 V overdrive keep their match near 0.3%
XMt1 s1 bias foot avss sg13_lv_nmos w=15.75u l=4u ng=21 $ as XMt0
XMt2 s2 bias foot avss sg13_lv_nmos w=15.75u l=4u ng=21 $ as XMt0
XMt3 s3 bias foot avss sg13_lv_nmos w=15.75u l=4u ng=21 $ as XMt0
XMt4 s4 bias foot avss sg13_lv_nmos w=15.75u l=4u ng=21 $ as XMt0
XMt5 s5 bias foot avss sg13_lv_nmos w=15.75u l=4u ng=21 $ as XMt0
XMt6 s6 bias foot avss sg13_lv_nmos w=15.75u l=4u ng=21 $ as XMt0

* loads
XRp avdd outp avss rppd w=8u l=13.2u b=0 $ 450 Ohm, about 0.23 V drop at typical, under the 0.3 V budget. 106 um^2, because a load's mismatch is an offset of the whole fold
XRn avdd outn avss rppd w=8u l=13.2u b=0 $ as XRp

* footer
* The bias generator alone pulls the fold bias line to AVSS in power-down, so
* the pd port is left unconnected here.
XMfoot foot pdb avss avss sg13_lv_nmos w=44u l=0.13u ng=4 $ 25 uA/um like every footer, so the tails see the reference's source drop
.ends vibfa_folder5
