* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt stack_p_w3p0l0p5_w3p0l0p5_x1 D1 M1 GU GL S B
XL1 M1 GL S B sg13_lv_pmos w=3.000u l=0.500u ng=1
XU1 D1 GU M1 B sg13_lv_pmos w=3.000u l=0.500u ng=1
.ends stack_p_w3p0l0p5_w3p0l0p5_x1
