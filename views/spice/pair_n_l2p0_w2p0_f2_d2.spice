* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt pair_n_l2p0_w2p0_f2_d2 G1 G2 D1 D2 S B
XM1 S S S B sg13_lv_nmos w=1.000u l=2.000u ng=1
XM2 S S S B sg13_lv_nmos w=1.000u l=2.000u ng=1
XM3 D1 G1 S B sg13_lv_nmos w=1.000u l=2.000u ng=1
XM4 D2 G2 S B sg13_lv_nmos w=1.000u l=2.000u ng=1
XM5 S S S B sg13_lv_nmos w=1.000u l=2.000u ng=1
XM6 S S S B sg13_lv_nmos w=1.000u l=2.000u ng=1
XM7 S S S B sg13_lv_nmos w=1.000u l=2.000u ng=1
XM8 S S S B sg13_lv_nmos w=1.000u l=2.000u ng=1
XM9 D2 G2 S B sg13_lv_nmos w=1.000u l=2.000u ng=1
XM10 D1 G1 S B sg13_lv_nmos w=1.000u l=2.000u ng=1
XM11 S S S B sg13_lv_nmos w=1.000u l=2.000u ng=1
XM12 S S S B sg13_lv_nmos w=1.000u l=2.000u ng=1
.ends pair_n_l2p0_w2p0_f2_d2
