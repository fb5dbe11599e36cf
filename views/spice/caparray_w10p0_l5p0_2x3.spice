* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt caparray_w10p0_l5p0_2x3 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=10.000u l=5.000u
XC2 PLUS MINUS cap_cmim w=10.000u l=5.000u
XC3 PLUS MINUS cap_cmim w=10.000u l=5.000u
XC4 PLUS MINUS cap_cmim w=10.000u l=5.000u
XC5 PLUS MINUS cap_cmim w=10.000u l=5.000u
XC6 PLUS MINUS cap_cmim w=10.000u l=5.000u
XD1 MINUS MINUS cap_cmim w=10.000u l=5.000u
XD2 MINUS MINUS cap_cmim w=10.000u l=5.000u
XD3 MINUS MINUS cap_cmim w=10.000u l=5.000u
XD4 MINUS MINUS cap_cmim w=10.000u l=5.000u
XD5 MINUS MINUS cap_cmim w=10.000u l=5.000u
XD6 MINUS MINUS cap_cmim w=10.000u l=5.000u
XD7 MINUS MINUS cap_cmim w=10.000u l=5.000u
XD8 MINUS MINUS cap_cmim w=10.000u l=5.000u
XD9 MINUS MINUS cap_cmim w=10.000u l=5.000u
XD10 MINUS MINUS cap_cmim w=10.000u l=5.000u
XD11 MINUS MINUS cap_cmim w=10.000u l=5.000u
XD12 MINUS MINUS cap_cmim w=10.000u l=5.000u
XD13 MINUS MINUS cap_cmim w=10.000u l=5.000u
XD14 MINUS MINUS cap_cmim w=10.000u l=5.000u
.ends caparray_w10p0_l5p0_2x3
