* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt caparray_w8p0_l8p0_4x4 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=8.000u l=8.000u
XC2 PLUS MINUS cap_cmim w=8.000u l=8.000u
XC3 PLUS MINUS cap_cmim w=8.000u l=8.000u
XC4 PLUS MINUS cap_cmim w=8.000u l=8.000u
XC5 PLUS MINUS cap_cmim w=8.000u l=8.000u
XC6 PLUS MINUS cap_cmim w=8.000u l=8.000u
XC7 PLUS MINUS cap_cmim w=8.000u l=8.000u
XC8 PLUS MINUS cap_cmim w=8.000u l=8.000u
XC9 PLUS MINUS cap_cmim w=8.000u l=8.000u
XC10 PLUS MINUS cap_cmim w=8.000u l=8.000u
XC11 PLUS MINUS cap_cmim w=8.000u l=8.000u
XC12 PLUS MINUS cap_cmim w=8.000u l=8.000u
XC13 PLUS MINUS cap_cmim w=8.000u l=8.000u
XC14 PLUS MINUS cap_cmim w=8.000u l=8.000u
XC15 PLUS MINUS cap_cmim w=8.000u l=8.000u
XC16 PLUS MINUS cap_cmim w=8.000u l=8.000u
XD1 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD2 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD3 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD4 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD5 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD6 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD7 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD8 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD9 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD10 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD11 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD12 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD13 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD14 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD15 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD16 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD17 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD18 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD19 MINUS MINUS cap_cmim w=8.000u l=8.000u
XD20 MINUS MINUS cap_cmim w=8.000u l=8.000u
.ends caparray_w8p0_l8p0_4x4
