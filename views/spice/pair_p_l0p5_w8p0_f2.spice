* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt pair_p_l0p5_w8p0_f2 G1 G2 D1 D2 S B
XM1 S S S B sg13_lv_pmos w=4.000u l=0.500u ng=1
XM2 D1 G1 S B sg13_lv_pmos w=4.000u l=0.500u ng=1
XM3 D2 G2 S B sg13_lv_pmos w=4.000u l=0.500u ng=1
XM4 S S S B sg13_lv_pmos w=4.000u l=0.500u ng=1
XM5 S S S B sg13_lv_pmos w=4.000u l=0.500u ng=1
XM6 D2 G2 S B sg13_lv_pmos w=4.000u l=0.500u ng=1
XM7 D1 G1 S B sg13_lv_pmos w=4.000u l=0.500u ng=1
XM8 S S S B sg13_lv_pmos w=4.000u l=0.500u ng=1
.ends pair_p_l0p5_w8p0_f2
