* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt caparray_w15p5_l15p5_1x1_nd PLUS MINUS
XC1 PLUS MINUS cap_cmim w=15.500u l=15.500u
.ends caparray_w15p5_l15p5_1x1_nd
