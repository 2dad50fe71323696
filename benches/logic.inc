* VIBFA testbench: the logic top (encoder and offset calibration) in Icarus through d_cosim

* CAL held high from time 0: zero correction, and no calibration ever runs
Vcal cal 0 {dvdd}

* logic in Icarus
Ain [clk pd cal fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
+ fine11 coarse1 coarse2 coarse3 coarse4 coarse5]
+ [d_clk d_pd d_cal d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7
+ d_fine8 d_fine9 d_fine10 d_fine11 d_coarse1 d_coarse2 d_coarse3 d_coarse4 d_coarse5]
+ to_digital
Alogic [d_clk d_pd d_cal d_fine0 d_fine1 d_fine2 d_fine3 d_fine4 d_fine5 d_fine6
+ d_fine7 d_fine8 d_fine9 d_fine10 d_fine11 d_coarse1 d_coarse2 d_coarse3 d_coarse4
+ d_coarse5]
+ [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_valid d_calmode d_trim0_0
+ d_trim0_1 d_trim0_2 d_trim0_3 d_trim0_4 d_trim0_5 d_trim0_6 d_trim1_0 d_trim1_1
+ d_trim1_2 d_trim1_3 d_trim1_4 d_trim1_5 d_trim1_6 d_trim2_0 d_trim2_1 d_trim2_2
+ d_trim2_3 d_trim2_4 d_trim2_5 d_trim2_6 d_trim3_0 d_trim3_1 d_trim3_2 d_trim3_3
+ d_trim3_4 d_trim3_5 d_trim3_6 d_trim4_0 d_trim4_1 d_trim4_2 d_trim4_3 d_trim4_4
+ d_trim4_5 d_trim4_6 d_trim5_0 d_trim5_1 d_trim5_2 d_trim5_3 d_trim5_4 d_trim5_5
+ d_trim5_6 d_trim6_0 d_trim6_1 d_trim6_2 d_trim6_3 d_trim6_4 d_trim6_5 d_trim6_6
+ d_trim7_0 d_trim7_1 d_trim7_2 d_trim7_3 d_trim7_4 d_trim7_5 d_trim7_6 d_trim8_0
+ d_trim8_1 d_trim8_2 d_trim8_3 d_trim8_4 d_trim8_5 d_trim8_6 d_trim9_0 d_trim9_1
+ d_trim9_2 d_trim9_3 d_trim9_4 d_trim9_5 d_trim9_6 d_trim10_0 d_trim10_1 d_trim10_2
+ d_trim10_3 d_trim10_4 d_trim10_5 d_trim10_6 d_trim11_0 d_trim11_1 d_trim11_2
+ d_trim11_3 d_trim11_4 d_trim11_5 d_trim11_6 d_trim12_0 d_trim12_1 d_trim12_2
+ d_trim12_3 d_trim12_4 d_trim12_5 d_trim12_6 d_trim13_0 d_trim13_1 d_trim13_2
+ d_trim13_3 d_trim13_4 d_trim13_5 d_trim13_6 d_trim14_0 d_trim14_1 d_trim14_2
+ d_trim14_3 d_trim14_4 d_trim14_5 d_trim14_6 d_trim15_0 d_trim15_1 d_trim15_2
+ d_trim15_3 d_trim15_4 d_trim15_5 d_trim15_6 d_trim16_0 d_trim16_1 d_trim16_2
+ d_trim16_3 d_trim16_4 d_trim16_5 d_trim16_6] logic
Aout [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_valid d_calmode d_trim0_0
+ d_trim0_1 d_trim0_2 d_trim0_3 d_trim0_4 d_trim0_5 d_trim0_6 d_trim1_0 d_trim1_1
+ d_trim1_2 d_trim1_3 d_trim1_4 d_trim1_5 d_trim1_6 d_trim2_0 d_trim2_1 d_trim2_2
+ d_trim2_3 d_trim2_4 d_trim2_5 d_trim2_6 d_trim3_0 d_trim3_1 d_trim3_2 d_trim3_3
+ d_trim3_4 d_trim3_5 d_trim3_6 d_trim4_0 d_trim4_1 d_trim4_2 d_trim4_3 d_trim4_4
+ d_trim4_5 d_trim4_6 d_trim5_0 d_trim5_1 d_trim5_2 d_trim5_3 d_trim5_4 d_trim5_5
+ d_trim5_6 d_trim6_0 d_trim6_1 d_trim6_2 d_trim6_3 d_trim6_4 d_trim6_5 d_trim6_6
+ d_trim7_0 d_trim7_1 d_trim7_2 d_trim7_3 d_trim7_4 d_trim7_5 d_trim7_6 d_trim8_0
+ d_trim8_1 d_trim8_2 d_trim8_3 d_trim8_4 d_trim8_5 d_trim8_6 d_trim9_0 d_trim9_1
+ d_trim9_2 d_trim9_3 d_trim9_4 d_trim9_5 d_trim9_6 d_trim10_0 d_trim10_1 d_trim10_2
+ d_trim10_3 d_trim10_4 d_trim10_5 d_trim10_6 d_trim11_0 d_trim11_1 d_trim11_2
+ d_trim11_3 d_trim11_4 d_trim11_5 d_trim11_6 d_trim12_0 d_trim12_1 d_trim12_2
+ d_trim12_3 d_trim12_4 d_trim12_5 d_trim12_6 d_trim13_0 d_trim13_1 d_trim13_2
+ d_trim13_3 d_trim13_4 d_trim13_5 d_trim13_6 d_trim14_0 d_trim14_1 d_trim14_2
+ d_trim14_3 d_trim14_4 d_trim14_5 d_trim14_6 d_trim15_0 d_trim15_1 d_trim15_2
+ d_trim15_3 d_trim15_4 d_trim15_5 d_trim15_6 d_trim16_0 d_trim16_1 d_trim16_2
+ d_trim16_3 d_trim16_4 d_trim16_5 d_trim16_6]
+ [code0 code1 code2 code3 code4 code5 valid calmode trim0_0 trim0_1 trim0_2 trim0_3
+ trim0_4 trim0_5 trim0_6 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5 trim1_6
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 trim2_5 trim2_6 trim3_0 trim3_1 trim3_2
+ trim3_3 trim3_4 trim3_5 trim3_6 trim4_0 trim4_1 trim4_2 trim4_3 trim4_4 trim4_5
+ trim4_6 trim5_0 trim5_1 trim5_2 trim5_3 trim5_4 trim5_5 trim5_6 trim6_0 trim6_1
+ trim6_2 trim6_3 trim6_4 trim6_5 trim6_6 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ trim7_5 trim7_6 trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim8_5 trim8_6 trim9_0
+ trim9_1 trim9_2 trim9_3 trim9_4 trim9_5 trim9_6 trim10_0 trim10_1 trim10_2 trim10_3
+ trim10_4 trim10_5 trim10_6 trim11_0 trim11_1 trim11_2 trim11_3 trim11_4 trim11_5
+ trim11_6 trim12_0 trim12_1 trim12_2 trim12_3 trim12_4 trim12_5 trim12_6 trim13_0
+ trim13_1 trim13_2 trim13_3 trim13_4 trim13_5 trim13_6 trim14_0 trim14_1 trim14_2
+ trim14_3 trim14_4 trim14_5 trim14_6 trim15_0 trim15_1 trim15_2 trim15_3 trim15_4
+ trim15_5 trim15_6 trim16_0 trim16_1 trim16_2 trim16_3 trim16_4 trim16_5 trim16_6]
+ to_analog
* Each deck sets encoder_delay. No shorter than the deck's largest time step, it
* keeps d_cosim from cutting a step back after Icarus has run past its end.
.model to_digital adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/vibfa_logic_cosim.vvp"] delay={encoder_delay}
* The outputs only drive their 5 fF loads. Codes are read at the next rising edge,
* 2.5 ns after they change, and a trim is counted 1.5 clocks after it changes, so edges
* of 200 ps change nothing that is read. They keep the simulator from taking 1 ps steps
* at every change.
.model to_analog dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=200p t_fall=200p

* input load, about 5 fF a gate
Cload_code0 code0 0 5f
Cload_code1 code1 0 5f
Cload_code2 code2 0 5f
Cload_code3 code3 0 5f
Cload_code4 code4 0 5f
Cload_code5 code5 0 5f
Cload_valid valid 0 5f
Cload_calmode calmode 0 5f
Cload_trim0_0 trim0_0 0 5f
Cload_trim0_1 trim0_1 0 5f
Cload_trim0_2 trim0_2 0 5f
Cload_trim0_3 trim0_3 0 5f
Cload_trim0_4 trim0_4 0 5f
Cload_trim0_5 trim0_5 0 5f
Cload_trim0_6 trim0_6 0 5f
Cload_trim1_0 trim1_0 0 5f
Cload_trim1_1 trim1_1 0 5f
Cload_trim1_2 trim1_2 0 5f
Cload_trim1_3 trim1_3 0 5f
Cload_trim1_4 trim1_4 0 5f
Cload_trim1_5 trim1_5 0 5f
Cload_trim1_6 trim1_6 0 5f
Cload_trim2_0 trim2_0 0 5f
Cload_trim2_1 trim2_1 0 5f
Cload_trim2_2 trim2_2 0 5f
Cload_trim2_3 trim2_3 0 5f
Cload_trim2_4 trim2_4 0 5f
Cload_trim2_5 trim2_5 0 5f
Cload_trim2_6 trim2_6 0 5f
Cload_trim3_0 trim3_0 0 5f
Cload_trim3_1 trim3_1 0 5f
Cload_trim3_2 trim3_2 0 5f
Cload_trim3_3 trim3_3 0 5f
Cload_trim3_4 trim3_4 0 5f
Cload_trim3_5 trim3_5 0 5f
Cload_trim3_6 trim3_6 0 5f
Cload_trim4_0 trim4_0 0 5f
Cload_trim4_1 trim4_1 0 5f
Cload_trim4_2 trim4_2 0 5f
Cload_trim4_3 trim4_3 0 5f
Cload_trim4_4 trim4_4 0 5f
Cload_trim4_5 trim4_5 0 5f
Cload_trim4_6 trim4_6 0 5f
Cload_trim5_0 trim5_0 0 5f
Cload_trim5_1 trim5_1 0 5f
Cload_trim5_2 trim5_2 0 5f
Cload_trim5_3 trim5_3 0 5f
Cload_trim5_4 trim5_4 0 5f
Cload_trim5_5 trim5_5 0 5f
Cload_trim5_6 trim5_6 0 5f
Cload_trim6_0 trim6_0 0 5f
Cload_trim6_1 trim6_1 0 5f
Cload_trim6_2 trim6_2 0 5f
Cload_trim6_3 trim6_3 0 5f
Cload_trim6_4 trim6_4 0 5f
Cload_trim6_5 trim6_5 0 5f
Cload_trim6_6 trim6_6 0 5f
Cload_trim7_0 trim7_0 0 5f
Cload_trim7_1 trim7_1 0 5f
Cload_trim7_2 trim7_2 0 5f
Cload_trim7_3 trim7_3 0 5f
Cload_trim7_4 trim7_4 0 5f
Cload_trim7_5 trim7_5 0 5f
Cload_trim7_6 trim7_6 0 5f
Cload_trim8_0 trim8_0 0 5f
Cload_trim8_1 trim8_1 0 5f
Cload_trim8_2 trim8_2 0 5f
Cload_trim8_3 trim8_3 0 5f
Cload_trim8_4 trim8_4 0 5f
Cload_trim8_5 trim8_5 0 5f
Cload_trim8_6 trim8_6 0 5f
Cload_trim9_0 trim9_0 0 5f
Cload_trim9_1 trim9_1 0 5f
Cload_trim9_2 trim9_2 0 5f
Cload_trim9_3 trim9_3 0 5f
Cload_trim9_4 trim9_4 0 5f
Cload_trim9_5 trim9_5 0 5f
Cload_trim9_6 trim9_6 0 5f
Cload_trim10_0 trim10_0 0 5f
Cload_trim10_1 trim10_1 0 5f
Cload_trim10_2 trim10_2 0 5f
Cload_trim10_3 trim10_3 0 5f
Cload_trim10_4 trim10_4 0 5f
Cload_trim10_5 trim10_5 0 5f
Cload_trim10_6 trim10_6 0 5f
Cload_trim11_0 trim11_0 0 5f
Cload_trim11_1 trim11_1 0 5f
Cload_trim11_2 trim11_2 0 5f
Cload_trim11_3 trim11_3 0 5f
Cload_trim11_4 trim11_4 0 5f
Cload_trim11_5 trim11_5 0 5f
Cload_trim11_6 trim11_6 0 5f
Cload_trim12_0 trim12_0 0 5f
Cload_trim12_1 trim12_1 0 5f
Cload_trim12_2 trim12_2 0 5f
Cload_trim12_3 trim12_3 0 5f
Cload_trim12_4 trim12_4 0 5f
Cload_trim12_5 trim12_5 0 5f
Cload_trim12_6 trim12_6 0 5f
Cload_trim13_0 trim13_0 0 5f
Cload_trim13_1 trim13_1 0 5f
Cload_trim13_2 trim13_2 0 5f
Cload_trim13_3 trim13_3 0 5f
Cload_trim13_4 trim13_4 0 5f
Cload_trim13_5 trim13_5 0 5f
Cload_trim13_6 trim13_6 0 5f
Cload_trim14_0 trim14_0 0 5f
Cload_trim14_1 trim14_1 0 5f
Cload_trim14_2 trim14_2 0 5f
Cload_trim14_3 trim14_3 0 5f
Cload_trim14_4 trim14_4 0 5f
Cload_trim14_5 trim14_5 0 5f
Cload_trim14_6 trim14_6 0 5f
Cload_trim15_0 trim15_0 0 5f
Cload_trim15_1 trim15_1 0 5f
Cload_trim15_2 trim15_2 0 5f
Cload_trim15_3 trim15_3 0 5f
Cload_trim15_4 trim15_4 0 5f
Cload_trim15_5 trim15_5 0 5f
Cload_trim15_6 trim15_6 0 5f
Cload_trim16_0 trim16_0 0 5f
Cload_trim16_1 trim16_1 0 5f
Cload_trim16_2 trim16_2 0 5f
Cload_trim16_3 trim16_3 0 5f
Cload_trim16_4 trim16_4 0 5f
Cload_trim16_5 trim16_5 0 5f
Cload_trim16_6 trim16_6 0 5f
