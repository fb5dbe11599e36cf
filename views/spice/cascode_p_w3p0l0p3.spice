* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt cascode_p_w3p0l0p3 D G S B
XM D G S B sg13_lv_pmos w=3.000u l=0.300u ng=1
.ends cascode_p_w3p0l0p3
