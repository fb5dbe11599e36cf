* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt stack_p_w4p0l1p0_w8p0l0p5f2_x2_sw D1 D2 M1 M2 GU GL S B BU1 BU2
XL1 M1 GL S B sg13_lv_pmos w=4.000u l=1.000u ng=1
XU1_1 D1 GU M1 BU1 sg13_lv_pmos w=4.000u l=0.500u ng=1
XU1_2 D1 GU M1 BU1 sg13_lv_pmos w=4.000u l=0.500u ng=1
XL2 M2 GL S B sg13_lv_pmos w=4.000u l=1.000u ng=1
XU2_1 D2 GU M2 BU2 sg13_lv_pmos w=4.000u l=0.500u ng=1
XU2_2 D2 GU M2 BU2 sg13_lv_pmos w=4.000u l=0.500u ng=1
.ends stack_p_w4p0l1p0_w8p0l0p5f2_x2_sw
