* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt mirror_n_l2p0_w8p0_r2x2x2 IN OUT1 OUT2 S B
XM1 S S S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XM2 IN IN S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XM3 OUT1 IN S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XM4 OUT2 IN S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XM5 IN IN S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XM6 OUT1 IN S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XM7 OUT2 IN S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XM8 S S S B sg13_lv_nmos w=8.000u l=2.000u ng=1
.ends mirror_n_l2p0_w8p0_r2x2x2
