* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt stack_n_w8p85l0p18f3_w1p6l0p7_x1 D1 M1 GU GL S B
XL1_1 M1 GL S B sg13_lv_nmos w=2.950u l=0.180u ng=1
XL1_2 M1 GL S B sg13_lv_nmos w=2.950u l=0.180u ng=1
XL1_3 M1 GL S B sg13_lv_nmos w=2.950u l=0.180u ng=1
XU1 D1 GU M1 B sg13_lv_nmos w=1.600u l=0.700u ng=1
.ends stack_n_w8p85l0p18f3_w1p6l0p7_x1
