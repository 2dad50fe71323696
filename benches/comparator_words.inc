* Comparator words of benches/logic_power.sp, seed 1
* Written by python3 -m vibfa.power words
Vword_fine0 fine0_src 0 PWL(0 0 0.1n {0*dvdd} 6n {0*dvdd} 6.05n {1*dvdd} 11n {1*dvdd} 11.05n {1*dvdd} 16n {1*dvdd} 16.05n {1*dvdd})
Rword_fine0 fine0_src fine0 3000
Vword_fine1 fine1_src 0 PWL(0 0 0.1n {0*dvdd} 6n {0*dvdd} 6.05n {0*dvdd} 11n {0*dvdd} 11.05n {1*dvdd} 16n {1*dvdd} 16.05n {1*dvdd})
Rword_fine1 fine1_src fine1 3000
Vword_fine2 fine2_src 0 PWL(0 0 0.1n {0*dvdd} 6n {0*dvdd} 6.05n {0*dvdd} 11n {0*dvdd} 11.05n {1*dvdd} 16n {1*dvdd} 16.05n {0*dvdd})
Rword_fine2 fine2_src fine2 3000
Vword_fine3 fine3_src 0 PWL(0 0 0.1n {0*dvdd} 6n {0*dvdd} 6.05n {1*dvdd} 11n {1*dvdd} 11.05n {0*dvdd} 16n {0*dvdd} 16.05n {0*dvdd})
Rword_fine3 fine3_src fine3 3000
Vword_fine4 fine4_src 0 PWL(0 0 0.1n {1*dvdd} 6n {1*dvdd} 6.05n {1*dvdd} 11n {1*dvdd} 11.05n {0*dvdd} 16n {0*dvdd} 16.05n {0*dvdd})
Rword_fine4 fine4_src fine4 3000
Vword_fine5 fine5_src 0 PWL(0 0 0.1n {1*dvdd} 6n {1*dvdd} 6.05n {1*dvdd} 11n {1*dvdd} 11.05n {1*dvdd} 16n {1*dvdd} 16.05n {1*dvdd})
Rword_fine5 fine5_src fine5 3000
Vword_fine6 fine6_src 0 PWL(0 0 0.1n {1*dvdd} 6n {1*dvdd} 6.05n {0*dvdd} 11n {0*dvdd} 11.05n {0*dvdd} 16n {0*dvdd} 16.05n {1*dvdd})
Rword_fine6 fine6_src fine6 3000
Vword_fine7 fine7_src 0 PWL(0 0 0.1n {0*dvdd} 6n {0*dvdd} 6.05n {0*dvdd} 11n {0*dvdd} 11.05n {0*dvdd} 16n {0*dvdd} 16.05n {0*dvdd})
Rword_fine7 fine7_src fine7 3000
Vword_fine8 fine8_src 0 PWL(0 0 0.1n {1*dvdd} 6n {1*dvdd} 6.05n {0*dvdd} 11n {0*dvdd} 11.05n {0*dvdd} 16n {0*dvdd} 16.05n {0*dvdd})
Rword_fine8 fine8_src fine8 3000
Vword_fine9 fine9_src 0 PWL(0 0 0.1n {1*dvdd} 6n {1*dvdd} 6.05n {0*dvdd} 11n {0*dvdd} 11.05n {1*dvdd} 16n {1*dvdd} 16.05n {0*dvdd})
Rword_fine9 fine9_src fine9 3000
Vword_fine10 fine10_src 0 PWL(0 0 0.1n {0*dvdd} 6n {0*dvdd} 6.05n {1*dvdd} 11n {1*dvdd} 11.05n {0*dvdd} 16n {0*dvdd} 16.05n {0*dvdd})
Rword_fine10 fine10_src fine10 3000
Vword_fine11 fine11_src 0 PWL(0 0 0.1n {0*dvdd} 6n {0*dvdd} 6.05n {0*dvdd} 11n {0*dvdd} 11.05n {0*dvdd} 16n {0*dvdd} 16.05n {1*dvdd})
Rword_fine11 fine11_src fine11 3000
Vword_coarse1 coarse1_src 0 PWL(0 0 0.1n {1*dvdd} 6n {1*dvdd} 6.05n {1*dvdd} 11n {1*dvdd} 11.05n {0*dvdd} 16n {0*dvdd} 16.05n {1*dvdd})
Rword_coarse1 coarse1_src coarse1 3000
Vword_coarse2 coarse2_src 0 PWL(0 0 0.1n {0*dvdd} 6n {0*dvdd} 6.05n {1*dvdd} 11n {1*dvdd} 11.05n {1*dvdd} 16n {1*dvdd} 16.05n {0*dvdd})
Rword_coarse2 coarse2_src coarse2 3000
Vword_coarse3 coarse3_src 0 PWL(0 0 0.1n {1*dvdd} 6n {1*dvdd} 6.05n {0*dvdd} 11n {0*dvdd} 11.05n {0*dvdd} 16n {0*dvdd} 16.05n {1*dvdd})
Rword_coarse3 coarse3_src coarse3 3000
Vword_coarse4 coarse4_src 0 PWL(0 0 0.1n {0*dvdd} 6n {0*dvdd} 6.05n {1*dvdd} 11n {1*dvdd} 11.05n {0*dvdd} 16n {0*dvdd} 16.05n {0*dvdd})
Rword_coarse4 coarse4_src coarse4 3000
Vword_coarse5 coarse5_src 0 PWL(0 0 0.1n {0*dvdd} 6n {0*dvdd} 6.05n {1*dvdd} 11n {1*dvdd} 11.05n {0*dvdd} 16n {0*dvdd} 16.05n {1*dvdd})
Rword_coarse5 coarse5_src coarse5 3000
