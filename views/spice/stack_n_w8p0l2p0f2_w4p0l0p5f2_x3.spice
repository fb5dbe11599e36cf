* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt stack_n_w8p0l2p0f2_w4p0l0p5f2_x3 D1 D2 D3 M1 M2 M3 GU GL S B
XL1_1 M1 GL S B sg13_lv_nmos w=4.000u l=2.000u ng=1
XL1_2 M1 GL S B sg13_lv_nmos w=4.000u l=2.000u ng=1
XU1_1 D1 GU M1 B sg13_lv_nmos w=2.000u l=0.500u ng=1
XU1_2 D1 GU M1 B sg13_lv_nmos w=2.000u l=0.500u ng=1
XL2_1 M2 GL S B sg13_lv_nmos w=4.000u l=2.000u ng=1
XL2_2 M2 GL S B sg13_lv_nmos w=4.000u l=2.000u ng=1
XU2_1 D2 GU M2 B sg13_lv_nmos w=2.000u l=0.500u ng=1
XU2_2 D2 GU M2 B sg13_lv_nmos w=2.000u l=0.500u ng=1
XL3_1 M3 GL S B sg13_lv_nmos w=4.000u l=2.000u ng=1
XL3_2 M3 GL S B sg13_lv_nmos w=4.000u l=2.000u ng=1
XU3_1 D3 GU M3 B sg13_lv_nmos w=2.000u l=0.500u ng=1
XU3_2 D3 GU M3 B sg13_lv_nmos w=2.000u l=0.500u ng=1
.ends stack_n_w8p0l2p0f2_w4p0l0p5f2_x3
