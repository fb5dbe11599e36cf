* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt cascode_n_w2p0l0p5 D G S B
XM D G S B sg13_lv_nmos w=2.000u l=0.500u ng=1
.ends cascode_n_w2p0l0p5
