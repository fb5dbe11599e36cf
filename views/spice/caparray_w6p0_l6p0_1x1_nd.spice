* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt caparray_w6p0_l6p0_1x1_nd PLUS MINUS
XC1 PLUS MINUS cap_cmim w=6.000u l=6.000u
.ends caparray_w6p0_l6p0_1x1_nd
