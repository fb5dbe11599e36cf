* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt stack_p_w9p6l0p6f2_w33p0l0p5f6_x1_sw D1 M1 GU GL S B BU1
XL1_1 M1 GL S B sg13_lv_pmos w=4.800u l=0.600u ng=1
XL1_2 M1 GL S B sg13_lv_pmos w=4.800u l=0.600u ng=1
XU1_1 D1 GU M1 BU1 sg13_lv_pmos w=5.500u l=0.500u ng=1
XU1_2 D1 GU M1 BU1 sg13_lv_pmos w=5.500u l=0.500u ng=1
XU1_3 D1 GU M1 BU1 sg13_lv_pmos w=5.500u l=0.500u ng=1
XU1_4 D1 GU M1 BU1 sg13_lv_pmos w=5.500u l=0.500u ng=1
XU1_5 D1 GU M1 BU1 sg13_lv_pmos w=5.500u l=0.500u ng=1
XU1_6 D1 GU M1 BU1 sg13_lv_pmos w=5.500u l=0.500u ng=1
.ends stack_p_w9p6l0p6f2_w33p0l0p5f6_x1_sw
