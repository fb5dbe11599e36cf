* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt caparray_w4p0_l4p0_2x2 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=4.000u l=4.000u
XC2 PLUS MINUS cap_cmim w=4.000u l=4.000u
XC3 PLUS MINUS cap_cmim w=4.000u l=4.000u
XC4 PLUS MINUS cap_cmim w=4.000u l=4.000u
XD1 MINUS MINUS cap_cmim w=4.000u l=4.000u
XD2 MINUS MINUS cap_cmim w=4.000u l=4.000u
XD3 MINUS MINUS cap_cmim w=4.000u l=4.000u
XD4 MINUS MINUS cap_cmim w=4.000u l=4.000u
XD5 MINUS MINUS cap_cmim w=4.000u l=4.000u
XD6 MINUS MINUS cap_cmim w=4.000u l=4.000u
XD7 MINUS MINUS cap_cmim w=4.000u l=4.000u
XD8 MINUS MINUS cap_cmim w=4.000u l=4.000u
XD9 MINUS MINUS cap_cmim w=4.000u l=4.000u
XD10 MINUS MINUS cap_cmim w=4.000u l=4.000u
XD11 MINUS MINUS cap_cmim w=4.000u l=4.000u
XD12 MINUS MINUS cap_cmim w=4.000u l=4.000u
.ends caparray_w4p0_l4p0_2x2
