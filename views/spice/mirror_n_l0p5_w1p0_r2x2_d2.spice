* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt mirror_n_l0p5_w1p0_r2x2_d2 IN OUT1 S B
XM1 S S S B sg13_lv_nmos w=1.000u l=0.500u ng=1
XM2 S S S B sg13_lv_nmos w=1.000u l=0.500u ng=1
XM3 IN IN S B sg13_lv_nmos w=1.000u l=0.500u ng=1
XM4 OUT1 IN S B sg13_lv_nmos w=1.000u l=0.500u ng=1
XM5 IN IN S B sg13_lv_nmos w=1.000u l=0.500u ng=1
XM6 OUT1 IN S B sg13_lv_nmos w=1.000u l=0.500u ng=1
XM7 S S S B sg13_lv_nmos w=1.000u l=0.500u ng=1
XM8 S S S B sg13_lv_nmos w=1.000u l=0.500u ng=1
.ends mirror_n_l0p5_w1p0_r2x2_d2
