* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt pair_p_l0p5_w17p6_f4 G1 G2 D1 D2 S B
XM1 S S S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM2 D1 G1 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM3 D2 G2 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM4 D2 G2 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM5 D1 G1 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM6 S S S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM7 S S S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM8 D2 G2 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM9 D1 G1 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM10 D1 G1 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM11 D2 G2 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM12 S S S B sg13_lv_pmos w=4.400u l=0.500u ng=1
.ends pair_p_l0p5_w17p6_f4
