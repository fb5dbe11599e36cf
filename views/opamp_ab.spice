* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt mirror_n_l2p0_w16p0_r1x1x1 IN OUT1 OUT2 S B
XM1 S S S B sg13_lv_nmos w=16.000u l=2.000u ng=1
XM2 IN IN S B sg13_lv_nmos w=16.000u l=2.000u ng=1
XM3 OUT1 IN S B sg13_lv_nmos w=16.000u l=2.000u ng=1
XM4 OUT2 IN S B sg13_lv_nmos w=16.000u l=2.000u ng=1
XM5 S S S B sg13_lv_nmos w=16.000u l=2.000u ng=1
.ends mirror_n_l2p0_w16p0_r1x1x1

.subckt mirror_p_l1p0_w40p0_r1x4x1x1 IN OUT1 OUT2 OUT3 S B
XM1 S S S B sg13_lv_pmos w=40.000u l=1.000u ng=1
XM2 OUT1 IN S B sg13_lv_pmos w=40.000u l=1.000u ng=1
XM3 OUT1 IN S B sg13_lv_pmos w=40.000u l=1.000u ng=1
XM4 IN IN S B sg13_lv_pmos w=40.000u l=1.000u ng=1
XM5 OUT2 IN S B sg13_lv_pmos w=40.000u l=1.000u ng=1
XM6 OUT3 IN S B sg13_lv_pmos w=40.000u l=1.000u ng=1
XM7 OUT1 IN S B sg13_lv_pmos w=40.000u l=1.000u ng=1
XM8 OUT1 IN S B sg13_lv_pmos w=40.000u l=1.000u ng=1
XM9 S S S B sg13_lv_pmos w=40.000u l=1.000u ng=1
.ends mirror_p_l1p0_w40p0_r1x4x1x1

.subckt stack_n_w1p2l0p7_w5p3l0p5_x1 D1 M1 GU GL S B
XL1 M1 GL S B sg13_lv_nmos w=1.200u l=0.700u ng=1
XU1 D1 GU M1 B sg13_lv_nmos w=5.300u l=0.500u ng=1
.ends stack_n_w1p2l0p7_w5p3l0p5_x1

.subckt pair_p_l1p0_w16p0_f4 G1 G2 D1 D2 S B
XM1 S S S B sg13_lv_pmos w=4.000u l=1.000u ng=1
XM2 D1 G1 S B sg13_lv_pmos w=4.000u l=1.000u ng=1
XM3 D2 G2 S B sg13_lv_pmos w=4.000u l=1.000u ng=1
XM4 D2 G2 S B sg13_lv_pmos w=4.000u l=1.000u ng=1
XM5 D1 G1 S B sg13_lv_pmos w=4.000u l=1.000u ng=1
XM6 S S S B sg13_lv_pmos w=4.000u l=1.000u ng=1
XM7 S S S B sg13_lv_pmos w=4.000u l=1.000u ng=1
XM8 D2 G2 S B sg13_lv_pmos w=4.000u l=1.000u ng=1
XM9 D1 G1 S B sg13_lv_pmos w=4.000u l=1.000u ng=1
XM10 D1 G1 S B sg13_lv_pmos w=4.000u l=1.000u ng=1
XM11 D2 G2 S B sg13_lv_pmos w=4.000u l=1.000u ng=1
XM12 S S S B sg13_lv_pmos w=4.000u l=1.000u ng=1
.ends pair_p_l1p0_w16p0_f4

.subckt stack_n_w80p0l2p0f5_w24p0l0p5f3_x2 D1 D2 M1 M2 GU GL S B
XL1_1 M1 GL S B sg13_lv_nmos w=16.000u l=2.000u ng=1
XL1_2 M1 GL S B sg13_lv_nmos w=16.000u l=2.000u ng=1
XL1_3 M1 GL S B sg13_lv_nmos w=16.000u l=2.000u ng=1
XL1_4 M1 GL S B sg13_lv_nmos w=16.000u l=2.000u ng=1
XL1_5 M1 GL S B sg13_lv_nmos w=16.000u l=2.000u ng=1
XU1_1 D1 GU M1 B sg13_lv_nmos w=8.000u l=0.500u ng=1
XU1_2 D1 GU M1 B sg13_lv_nmos w=8.000u l=0.500u ng=1
XU1_3 D1 GU M1 B sg13_lv_nmos w=8.000u l=0.500u ng=1
XL2_1 M2 GL S B sg13_lv_nmos w=16.000u l=2.000u ng=1
XL2_2 M2 GL S B sg13_lv_nmos w=16.000u l=2.000u ng=1
XL2_3 M2 GL S B sg13_lv_nmos w=16.000u l=2.000u ng=1
XL2_4 M2 GL S B sg13_lv_nmos w=16.000u l=2.000u ng=1
XL2_5 M2 GL S B sg13_lv_nmos w=16.000u l=2.000u ng=1
XU2_1 D2 GU M2 B sg13_lv_nmos w=8.000u l=0.500u ng=1
XU2_2 D2 GU M2 B sg13_lv_nmos w=8.000u l=0.500u ng=1
XU2_3 D2 GU M2 B sg13_lv_nmos w=8.000u l=0.500u ng=1
.ends stack_n_w80p0l2p0f5_w24p0l0p5f3_x2

.subckt mirror_p_l1p0_w16p0_r1x1 IN OUT1 S B
XM1 S S S B sg13_lv_pmos w=16.000u l=1.000u ng=1
XM2 IN IN S B sg13_lv_pmos w=16.000u l=1.000u ng=1
XM3 OUT1 IN S B sg13_lv_pmos w=16.000u l=1.000u ng=1
XM4 S S S B sg13_lv_pmos w=16.000u l=1.000u ng=1
.ends mirror_p_l1p0_w16p0_r1x1

.subckt stack_p_w5p9l0p5_w5p9l0p5_x1_sw D1 M1 GU GL S B BU1
XL1 M1 GL S B sg13_lv_pmos w=5.900u l=0.500u ng=1
XU1 D1 GU M1 BU1 sg13_lv_pmos w=5.900u l=0.500u ng=1
.ends stack_p_w5p9l0p5_w5p9l0p5_x1_sw

.subckt stack_n_w1p7l0p5_w1p7l0p5_x1 D1 M1 GU GL S B
XL1 M1 GL S B sg13_lv_nmos w=1.700u l=0.500u ng=1
XU1 D1 GU M1 B sg13_lv_nmos w=1.700u l=0.500u ng=1
.ends stack_n_w1p7l0p5_w1p7l0p5_x1

.subckt pushpull_nw4p5l0p5_pw5p2l0p5 DN GN SN BN DP GP SP BP
XN DN GN SN BN sg13_lv_nmos w=4.500u l=0.500u ng=1
XP DP GP SP BP sg13_lv_pmos w=5.200u l=0.500u ng=1
.ends pushpull_nw4p5l0p5_pw5p2l0p5

.subckt pushpull_nw4p0l0p5f2_pw80p0l0p5f20 DN GN SN BN DP GP SP BP
XN_1 DN GN SN BN sg13_lv_nmos w=2.000u l=0.500u ng=1
XN_2 DN GN SN BN sg13_lv_nmos w=2.000u l=0.500u ng=1
XP_1 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_2 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_3 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_4 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_5 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_6 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_7 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_8 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_9 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_10 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_11 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_12 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_13 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_14 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_15 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_16 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_17 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_18 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_19 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
XP_20 DP GP SP BP sg13_lv_pmos w=4.000u l=0.500u ng=1
.ends pushpull_nw4p0l0p5f2_pw80p0l0p5f20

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
.subckt opamp_ab VDD VSS INP INN OUT IBIAS
XNB IBIAS vgp pb VSS VSS mirror_n_l2p0_w16p0_r1x1x1
XPB pb tail vgn vbc VDD VDD mirror_p_l1p0_w40p0_r1x4x1x1
XCB vbc cbm vbc vbc VSS VSS stack_n_w1p2l0p7_w5p3l0p5_x1
XIN INN INP f1 f2 tail tail pair_p_l1p0_w16p0_f4
XFC x b f1 f2 vbc IBIAS VSS VSS stack_n_w80p0l2p0f5_w24p0l0p5f3_x2
XTOP x a VDD VDD mirror_p_l1p0_w16p0_r1x1
XPS vgp pm vgp pm VDD VDD pm stack_p_w5p9l0p5_w5p9l0p5_x1_sw
XNS vgn nm vgn nm VSS VSS stack_n_w1p7l0p5_w1p7l0p5_x1
XAB a vgn b VSS b vgp a a pushpull_nw4p5l0p5_pw5p2l0p5
XOUT OUT b VSS VSS OUT a VDD VDD pushpull_nw4p0l0p5f2_pw80p0l0p5f20
XCC f2 OUT caparray_w8p0_l8p0_4x4
.ends opamp_ab
