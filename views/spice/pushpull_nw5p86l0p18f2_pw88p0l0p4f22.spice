* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt pushpull_nw5p86l0p18f2_pw88p0l0p4f22 DN GN SN BN DP GP SP BP
XN_1 DN GN SN BN sg13_lv_nmos w=2.930u l=0.180u ng=1
XN_2 DN GN SN BN sg13_lv_nmos w=2.930u l=0.180u ng=1
XP_1 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_2 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_3 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_4 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_5 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_6 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_7 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_8 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_9 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_10 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_11 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_12 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_13 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_14 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_15 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_16 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_17 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_18 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_19 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_20 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_21 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
XP_22 DP GP SP BP sg13_lv_pmos w=4.000u l=0.400u ng=1
.ends pushpull_nw5p86l0p18f2_pw88p0l0p4f22
