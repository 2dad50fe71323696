* VIBFA testbench: the encoder in Icarus through d_cosim

* encoder in Icarus
Ain [clk pd fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ coarse1 coarse2 coarse3 coarse4 coarse5]
+ [d_clk d_pd d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7
+ d_fine8 d_fine9 d_fine10 d_fine11 d_coarse1 d_coarse2 d_coarse3 d_coarse4 d_coarse5] to_digital
Aencoder [d_clk d_pd d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7
+ d_fine8 d_fine9 d_fine10 d_fine11 d_coarse1 d_coarse2 d_coarse3 d_coarse4 d_coarse5]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_valid] encoder
Aout [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_valid]
+ [code0 code1 code2 code3 code4 code5 valid] to_analog
.model to_digital adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
* Each deck sets encoder_delay. No shorter than the deck's largest time step, it
* keeps d_cosim from cutting a step back after Icarus has run past its end.
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vibfa_encoder_cosim.vvp"] delay={encoder_delay}
* The codes only drive their 5 fF loads and are read at the next rising edge, 2.5 ns
* after they change, so edges of 200 ps change no code that is read. They keep the
* simulator from taking 1 ps steps at every code change.
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=200p t_fall=200p

* encoder input load, about 5 fF a gate
Cload_code0 code0 0 5f
Cload_code1 code1 0 5f
Cload_code2 code2 0 5f
Cload_code3 code3 0 5f
Cload_code4 code4 0 5f
Cload_code5 code5 0 5f
Cload_valid valid 0 5f
