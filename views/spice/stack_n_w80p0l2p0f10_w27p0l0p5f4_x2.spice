* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt stack_n_w80p0l2p0f10_w27p0l0p5f4_x2 D1 D2 M1 M2 GU GL S B
XL1_1 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_2 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_3 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_4 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_5 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_6 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_7 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_8 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_9 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_10 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XU1_1 D1 GU M1 B sg13_lv_nmos w=6.750u l=0.500u ng=1
XU1_2 D1 GU M1 B sg13_lv_nmos w=6.750u l=0.500u ng=1
XU1_3 D1 GU M1 B sg13_lv_nmos w=6.750u l=0.500u ng=1
XU1_4 D1 GU M1 B sg13_lv_nmos w=6.750u l=0.500u ng=1
XL2_1 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_2 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_3 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_4 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_5 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_6 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_7 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_8 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_9 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_10 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XU2_1 D2 GU M2 B sg13_lv_nmos w=6.750u l=0.500u ng=1
XU2_2 D2 GU M2 B sg13_lv_nmos w=6.750u l=0.500u ng=1
XU2_3 D2 GU M2 B sg13_lv_nmos w=6.750u l=0.500u ng=1
XU2_4 D2 GU M2 B sg13_lv_nmos w=6.750u l=0.500u ng=1
.ends stack_n_w80p0l2p0f10_w27p0l0p5f4_x2
