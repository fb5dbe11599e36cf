* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt pushpull_nw4p0l1p0f2_pw12p0l1p0f3 DN GN SN BN DP GP SP BP
XN_1 DN GN SN BN sg13_lv_nmos w=2.000u l=1.000u ng=1
XN_2 DN GN SN BN sg13_lv_nmos w=2.000u l=1.000u ng=1
XP_1 DP GP SP BP sg13_lv_pmos w=4.000u l=1.000u ng=1
XP_2 DP GP SP BP sg13_lv_pmos w=4.000u l=1.000u ng=1
XP_3 DP GP SP BP sg13_lv_pmos w=4.000u l=1.000u ng=1
.ends pushpull_nw4p0l1p0f2_pw12p0l1p0f3
