* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt mirror_p_l1p0_w7p13_r4x21x5x5 IN OUT1 OUT2 OUT3 S B
XM1 S S S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM2 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM3 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM4 OUT2 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM5 OUT3 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM6 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM7 IN IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM8 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM9 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM10 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM11 OUT2 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM12 OUT3 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM13 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM14 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM15 IN IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM16 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM17 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM18 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM19 OUT2 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM20 OUT3 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM21 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM22 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM23 IN IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM24 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM25 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM26 OUT2 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM27 OUT3 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM28 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM29 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM30 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM31 IN IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM32 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM33 OUT2 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM34 OUT3 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM35 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM36 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM37 S S S B sg13_lv_pmos w=7.130u l=1.000u ng=1
.ends mirror_p_l1p0_w7p13_r4x21x5x5
