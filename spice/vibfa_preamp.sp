* VIBFA double-differential preamplifier
.subckt vibfa_preamp inp inn refp refn outp outn bias pdb avdd avss

* pair A, input against tap k
* 160u/0.5u is deep in weak inversion at 80 uA, for the most gain the load
* drop allows. 80 um^2 puts each device's VT sigma at 0.44 mV, which the
* slow_cold mismatch runs need (pairs near 0.05 LSB after averaging).
XM1 outn inp tailA avss sg13_lv_nmos w=160u l=0.5u ng=4
XM2 outp refp tailA avss sg13_lv_nmos w=160u l=0.5u ng=4

* pair B, tap 16-k against the other input
XM3 outp inn tailB avss sg13_lv_nmos w=160u l=0.5u ng=4
XM4 outn refn tailB avss sg13_lv_nmos w=160u l=0.5u ng=4

* tails, 173 uA nominal each from the 100 uA reference
* L=1u as in the reference diode, so the ratio holds
XM5 tailA bias foot avss sg13_lv_nmos w=17.3u l=1u ng=2
XM6 tailB bias foot avss sg13_lv_nmos w=17.3u l=1u ng=2

* footer of this preamp's two tails
* Each preamp has its own, so no tail current runs along the array.
XM7 foot pdb avss avss sg13_lv_nmos w=13.84u l=0.13u ng=4 $ 25 uA/um at 346 uA, as the reference's footer

* loads, 1.45 kOhm, about 0.24 V drop at typical
* Lower than the drop alone asks for, so the outputs keep 200 MHz with the
* drawn array's wiring at slow_cold. The tails carry the same share more.
XR1 avdd outp avss rppd w=2u l=10.97u b=0
XR2 avdd outn avss rppd w=2u l=10.97u b=0
.ends vibfa_preamp
