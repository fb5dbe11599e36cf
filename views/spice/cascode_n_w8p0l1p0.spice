* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt cascode_n_w8p0l1p0 D G S B
XM D G S B sg13_lv_nmos w=8.000u l=1.000u ng=1
.ends cascode_n_w8p0l1p0
