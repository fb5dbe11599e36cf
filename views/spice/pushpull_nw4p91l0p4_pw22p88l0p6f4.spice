* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt pushpull_nw4p91l0p4_pw22p88l0p6f4 DN GN SN BN DP GP SP BP
XN DN GN SN BN sg13_lv_nmos w=4.910u l=0.400u ng=1
XP_1 DP GP SP BP sg13_lv_pmos w=5.720u l=0.600u ng=1
XP_2 DP GP SP BP sg13_lv_pmos w=5.720u l=0.600u ng=1
XP_3 DP GP SP BP sg13_lv_pmos w=5.720u l=0.600u ng=1
XP_4 DP GP SP BP sg13_lv_pmos w=5.720u l=0.600u ng=1
.ends pushpull_nw4p91l0p4_pw22p88l0p6f4
