* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt mirror_p_l1p5_w8p6_r4x4 IN OUT1 S B
XM1 S S S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM2 IN IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM3 OUT1 IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM4 IN IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM5 OUT1 IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM6 IN IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM7 OUT1 IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM8 IN IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM9 OUT1 IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM10 S S S B sg13_lv_pmos w=8.600u l=1.500u ng=1
.ends mirror_p_l1p5_w8p6_r4x4
