* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt cascode_n_w10p8l0p5f3 D G S B
XM_1 D G S B sg13_lv_nmos w=3.600u l=0.500u ng=1
XM_2 D G S B sg13_lv_nmos w=3.600u l=0.500u ng=1
XM_3 D G S B sg13_lv_nmos w=3.600u l=0.500u ng=1
.ends cascode_n_w10p8l0p5f3
