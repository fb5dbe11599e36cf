* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt pushpull_nw2p0l0p13_pw6p0l0p13f2 DN GN SN BN DP GP SP BP
XN DN GN SN BN sg13_lv_nmos w=2.000u l=0.130u ng=1
XP_1 DP GP SP BP sg13_lv_pmos w=3.000u l=0.130u ng=1
XP_2 DP GP SP BP sg13_lv_pmos w=3.000u l=0.130u ng=1
.ends pushpull_nw2p0l0p13_pw6p0l0p13f2
