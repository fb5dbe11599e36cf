* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt stack_p_w6p0l1p0f2_w6p0l0p5f2_x2 D1 D2 M1 M2 GU GL S B
XL1_1 M1 GL S B sg13_lv_pmos w=3.000u l=1.000u ng=1
XL1_2 M1 GL S B sg13_lv_pmos w=3.000u l=1.000u ng=1
XU1_1 D1 GU M1 B sg13_lv_pmos w=3.000u l=0.500u ng=1
XU1_2 D1 GU M1 B sg13_lv_pmos w=3.000u l=0.500u ng=1
XL2_1 M2 GL S B sg13_lv_pmos w=3.000u l=1.000u ng=1
XL2_2 M2 GL S B sg13_lv_pmos w=3.000u l=1.000u ng=1
XU2_1 D2 GU M2 B sg13_lv_pmos w=3.000u l=0.500u ng=1
XU2_2 D2 GU M2 B sg13_lv_pmos w=3.000u l=0.500u ng=1
.ends stack_p_w6p0l1p0f2_w6p0l0p5f2_x2
