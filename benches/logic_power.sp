* VIBFA logic power: the routed logic top on transistors, CAL high, converting
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param dvdd=1.2

* KLU is faster on this circuit, and stays out of any .noise deck, which it breaks
.option klu

* DVDD, CAL and PD rise together in the first 0.1 ns
* The operating point then finds the 274 flip-flops unpowered. Powered, it
* searched for the state of each latch by gmin stepping for about 3 minutes.
* The supply node must not be named dvdd: on an instance line of about 100
* nodes or more, ngspice takes a node named as a parameter for the parameter.
Vlogic supply_src 0 PWL(0 0 0.1n {dvdd})
Rlogic supply_src supply 0.5
Vcal cal_src 0 PWL(0 0 0.1n {dvdd})
Rcal cal_src cal 50

* PD released at 1 ns. The encoder leaves reset at the second falling edge
* (7.5 ns) and works from the third.
Vpd pd_src 0 PWL(0 0 0.1n {dvdd} 1n {dvdd} 1.05n 0)
Rpd pd_src pd 50
Vclk clk_src 0 PULSE({dvdd} 0 2.5n 50p 50p 2.45n 5n)
Rclk clk_src clk 50

* comparator words, new at random 1 ns after each rising edge
.include comparator_words.inc

Xlogic clk pd cal fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ coarse1 coarse2 coarse3 coarse4 coarse5 code0 code1 code2 code3 code4 code5 valid calmode
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13
+ trim14 trim15 trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27
+ trim28 trim29 trim30 trim31 trim32 trim33 trim34 trim35 trim36 trim37 trim38 trim39 trim40 trim41
+ trim42 trim43 trim44 trim45 trim46 trim47 trim48 trim49 trim50 trim51 trim52 trim53 trim54 trim55
+ trim56 trim57 trim58 trim59 trim60 trim61 trim62 trim63 trim64 trim65 trim66 trim67 trim68 trim69
+ trim70 trim71 trim72 trim73 trim74 trim75 trim76 trim77 trim78 trim79 trim80 trim81 trim82 trim83
+ trim84 trim85 trim86 trim87 trim88 trim89 trim90 trim91 trim92 trim93 trim94 trim95 trim96 trim97
+ trim98 trim99 trim100 trim101 trim102 trim103 trim104 trim105 trim106 trim107 trim108 trim109
+ trim110 trim111 trim112 trim113 trim114 trim115 trim116 trim117 trim118 supply 0 vibfa_logic

* output loads, 10 fF each as in the logic's constraints
Cload_code0 code0 0 10f
Cload_code1 code1 0 10f
Cload_code2 code2 0 10f
Cload_code3 code3 0 10f
Cload_code4 code4 0 10f
Cload_code5 code5 0 10f
Cload_valid valid 0 10f
Cload_calmode calmode 0 10f
Cload_trim0 trim0 0 10f
Cload_trim1 trim1 0 10f
Cload_trim2 trim2 0 10f
Cload_trim3 trim3 0 10f
Cload_trim4 trim4 0 10f
Cload_trim5 trim5 0 10f
Cload_trim6 trim6 0 10f
Cload_trim7 trim7 0 10f
Cload_trim8 trim8 0 10f
Cload_trim9 trim9 0 10f
Cload_trim10 trim10 0 10f
Cload_trim11 trim11 0 10f
Cload_trim12 trim12 0 10f
Cload_trim13 trim13 0 10f
Cload_trim14 trim14 0 10f
Cload_trim15 trim15 0 10f
Cload_trim16 trim16 0 10f
Cload_trim17 trim17 0 10f
Cload_trim18 trim18 0 10f
Cload_trim19 trim19 0 10f
Cload_trim20 trim20 0 10f
Cload_trim21 trim21 0 10f
Cload_trim22 trim22 0 10f
Cload_trim23 trim23 0 10f
Cload_trim24 trim24 0 10f
Cload_trim25 trim25 0 10f
Cload_trim26 trim26 0 10f
Cload_trim27 trim27 0 10f
Cload_trim28 trim28 0 10f
Cload_trim29 trim29 0 10f
Cload_trim30 trim30 0 10f
Cload_trim31 trim31 0 10f
Cload_trim32 trim32 0 10f
Cload_trim33 trim33 0 10f
Cload_trim34 trim34 0 10f
Cload_trim35 trim35 0 10f
Cload_trim36 trim36 0 10f
Cload_trim37 trim37 0 10f
Cload_trim38 trim38 0 10f
Cload_trim39 trim39 0 10f
Cload_trim40 trim40 0 10f
Cload_trim41 trim41 0 10f
Cload_trim42 trim42 0 10f
Cload_trim43 trim43 0 10f
Cload_trim44 trim44 0 10f
Cload_trim45 trim45 0 10f
Cload_trim46 trim46 0 10f
Cload_trim47 trim47 0 10f
Cload_trim48 trim48 0 10f
Cload_trim49 trim49 0 10f
Cload_trim50 trim50 0 10f
Cload_trim51 trim51 0 10f
Cload_trim52 trim52 0 10f
Cload_trim53 trim53 0 10f
Cload_trim54 trim54 0 10f
Cload_trim55 trim55 0 10f
Cload_trim56 trim56 0 10f
Cload_trim57 trim57 0 10f
Cload_trim58 trim58 0 10f
Cload_trim59 trim59 0 10f
Cload_trim60 trim60 0 10f
Cload_trim61 trim61 0 10f
Cload_trim62 trim62 0 10f
Cload_trim63 trim63 0 10f
Cload_trim64 trim64 0 10f
Cload_trim65 trim65 0 10f
Cload_trim66 trim66 0 10f
Cload_trim67 trim67 0 10f
Cload_trim68 trim68 0 10f
Cload_trim69 trim69 0 10f
Cload_trim70 trim70 0 10f
Cload_trim71 trim71 0 10f
Cload_trim72 trim72 0 10f
Cload_trim73 trim73 0 10f
Cload_trim74 trim74 0 10f
Cload_trim75 trim75 0 10f
Cload_trim76 trim76 0 10f
Cload_trim77 trim77 0 10f
Cload_trim78 trim78 0 10f
Cload_trim79 trim79 0 10f
Cload_trim80 trim80 0 10f
Cload_trim81 trim81 0 10f
Cload_trim82 trim82 0 10f
Cload_trim83 trim83 0 10f
Cload_trim84 trim84 0 10f
Cload_trim85 trim85 0 10f
Cload_trim86 trim86 0 10f
Cload_trim87 trim87 0 10f
Cload_trim88 trim88 0 10f
Cload_trim89 trim89 0 10f
Cload_trim90 trim90 0 10f
Cload_trim91 trim91 0 10f
Cload_trim92 trim92 0 10f
Cload_trim93 trim93 0 10f
Cload_trim94 trim94 0 10f
Cload_trim95 trim95 0 10f
Cload_trim96 trim96 0 10f
Cload_trim97 trim97 0 10f
Cload_trim98 trim98 0 10f
Cload_trim99 trim99 0 10f
Cload_trim100 trim100 0 10f
Cload_trim101 trim101 0 10f
Cload_trim102 trim102 0 10f
Cload_trim103 trim103 0 10f
Cload_trim104 trim104 0 10f
Cload_trim105 trim105 0 10f
Cload_trim106 trim106 0 10f
Cload_trim107 trim107 0 10f
Cload_trim108 trim108 0 10f
Cload_trim109 trim109 0 10f
Cload_trim110 trim110 0 10f
Cload_trim111 trim111 0 10f
Cload_trim112 trim112 0 10f
Cload_trim113 trim113 0 10f
Cload_trim114 trim114 0 10f
Cload_trim115 trim115 0 10f
Cload_trim116 trim116 0 10f
Cload_trim117 trim117 0 10f
Cload_trim118 trim118 0 10f

* mean power over two clock periods of conversion, each with both edges
.save i(Vlogic) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
.meas tran logic_a avg i(Vlogic) from=8.75n to=18.75n
.meas tran logic_mw param='-logic_a*dvdd*1e3'
* a code other than 0 in the window shows that the encoder has left reset
.meas tran code_volts max par('v(code0)+v(code1)+v(code2)+v(code3)+v(code4)+v(code5)') from=8.75n to=18.75n

.tran 0.5n 19n
.end
