* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt mirror_p_l0p5_w5p0_r1x1x2 IN OUT1 OUT2 S B
XM1 S S S B sg13_lv_pmos w=5.000u l=0.500u ng=1
XM2 OUT2 IN S B sg13_lv_pmos w=5.000u l=0.500u ng=1
XM3 IN IN S B sg13_lv_pmos w=5.000u l=0.500u ng=1
XM4 OUT1 IN S B sg13_lv_pmos w=5.000u l=0.500u ng=1
XM5 OUT2 IN S B sg13_lv_pmos w=5.000u l=0.500u ng=1
XM6 S S S B sg13_lv_pmos w=5.000u l=0.500u ng=1
.ends mirror_p_l0p5_w5p0_r1x1x2
