* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt pushpull_nw1p0l0p5_pw2p0l0p5 DN GN SN BN DP GP SP BP
XN DN GN SN BN sg13_lv_nmos w=1.000u l=0.500u ng=1
XP DP GP SP BP sg13_lv_pmos w=2.000u l=0.500u ng=1
.ends pushpull_nw1p0l0p5_pw2p0l0p5
