* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt pair_p_l2p0_w6p0_f6 G1 G2 D1 D2 S B
XM1 S S S B sg13_lv_pmos w=1.000u l=2.000u ng=1
XM2 D1 G1 S B sg13_lv_pmos w=1.000u l=2.000u ng=1
XM3 D2 G2 S B sg13_lv_pmos w=1.000u l=2.000u ng=1
XM4 D2 G2 S B sg13_lv_pmos w=1.000u l=2.000u ng=1
XM5 D1 G1 S B sg13_lv_pmos w=1.000u l=2.000u ng=1
XM6 D1 G1 S B sg13_lv_pmos w=1.000u l=2.000u ng=1
XM7 D2 G2 S B sg13_lv_pmos w=1.000u l=2.000u ng=1
XM8 S S S B sg13_lv_pmos w=1.000u l=2.000u ng=1
XM9 S S S B sg13_lv_pmos w=1.000u l=2.000u ng=1
XM10 D2 G2 S B sg13_lv_pmos w=1.000u l=2.000u ng=1
XM11 D1 G1 S B sg13_lv_pmos w=1.000u l=2.000u ng=1
XM12 D1 G1 S B sg13_lv_pmos w=1.000u l=2.000u ng=1
XM13 D2 G2 S B sg13_lv_pmos w=1.000u l=2.000u ng=1
XM14 D2 G2 S B sg13_lv_pmos w=1.000u l=2.000u ng=1
XM15 D1 G1 S B sg13_lv_pmos w=1.000u l=2.000u ng=1
XM16 S S S B sg13_lv_pmos w=1.000u l=2.000u ng=1
.ends pair_p_l2p0_w6p0_f6
