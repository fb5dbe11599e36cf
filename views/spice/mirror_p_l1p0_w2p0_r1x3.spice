* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt mirror_p_l1p0_w2p0_r1x3 IN OUT1 S B
XM1 S S S B sg13_lv_pmos w=2.000u l=1.000u ng=1
XM2 OUT1 IN S B sg13_lv_pmos w=2.000u l=1.000u ng=1
XM3 IN IN S B sg13_lv_pmos w=2.000u l=1.000u ng=1
XM4 OUT1 IN S B sg13_lv_pmos w=2.000u l=1.000u ng=1
XM5 OUT1 IN S B sg13_lv_pmos w=2.000u l=1.000u ng=1
XM6 S S S B sg13_lv_pmos w=2.000u l=1.000u ng=1
.ends mirror_p_l1p0_w2p0_r1x3
