* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt stack_n_w1p5l0p7_w5p25l0p5_x1 D1 M1 GU GL S B
XL1 M1 GL S B sg13_lv_nmos w=1.500u l=0.700u ng=1
XU1 D1 GU M1 B sg13_lv_nmos w=5.250u l=0.500u ng=1
.ends stack_n_w1p5l0p7_w5p25l0p5_x1
