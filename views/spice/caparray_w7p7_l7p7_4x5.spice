* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt caparray_w7p7_l7p7_4x5 PLUS MINUS
XC1 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC2 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC3 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC4 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC5 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC6 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC7 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC8 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC9 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC10 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC11 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC12 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC13 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC14 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC15 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC16 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC17 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC18 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC19 PLUS MINUS cap_cmim w=7.700u l=7.700u
XC20 PLUS MINUS cap_cmim w=7.700u l=7.700u
XD1 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD2 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD3 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD4 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD5 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD6 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD7 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD8 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD9 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD10 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD11 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD12 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD13 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD14 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD15 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD16 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD17 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD18 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD19 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD20 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD21 MINUS MINUS cap_cmim w=7.700u l=7.700u
XD22 MINUS MINUS cap_cmim w=7.700u l=7.700u
.ends caparray_w7p7_l7p7_4x5
