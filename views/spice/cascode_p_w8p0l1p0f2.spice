* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt cascode_p_w8p0l1p0f2 D G S B
XM_1 D G S B sg13_lv_pmos w=4.000u l=1.000u ng=1
XM_2 D G S B sg13_lv_pmos w=4.000u l=1.000u ng=1
.ends cascode_p_w8p0l1p0f2
