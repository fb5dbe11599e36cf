* Written by python3 -m rapt.cli build from rapt/; change the source, not this file
.subckt mirror_n_l2p0_w8p0_r2x2x2 IN OUT1 OUT2 S B
XM1 S S S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XM2 IN IN S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XM3 OUT1 IN S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XM4 OUT2 IN S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XM5 IN IN S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XM6 OUT1 IN S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XM7 OUT2 IN S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XM8 S S S B sg13_lv_nmos w=8.000u l=2.000u ng=1
.ends mirror_n_l2p0_w8p0_r2x2x2

.subckt cascode_n_w4p0l1p0 D G S B
XM D G S B sg13_lv_nmos w=4.000u l=1.000u ng=1
.ends cascode_n_w4p0l1p0

.subckt cascode_n_w8p0l1p0 D G S B
XM D G S B sg13_lv_nmos w=8.000u l=1.000u ng=1
.ends cascode_n_w8p0l1p0

.subckt mirror_p_l1p0_w7p13_r4x21x5x5 IN OUT1 OUT2 OUT3 S B
XM1 S S S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM2 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM3 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM4 OUT2 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM5 OUT3 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM6 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM7 IN IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM8 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM9 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM10 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM11 OUT2 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM12 OUT3 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM13 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM14 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM15 IN IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM16 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM17 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM18 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM19 OUT2 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM20 OUT3 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM21 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM22 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM23 IN IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM24 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM25 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM26 OUT2 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM27 OUT3 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM28 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM29 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM30 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM31 IN IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM32 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM33 OUT2 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM34 OUT3 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM35 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM36 OUT1 IN S B sg13_lv_pmos w=7.130u l=1.000u ng=1
XM37 S S S B sg13_lv_pmos w=7.130u l=1.000u ng=1
.ends mirror_p_l1p0_w7p13_r4x21x5x5

.subckt stack_n_w1p5l0p7_w5p25l0p5_x1 D1 M1 GU GL S B
XL1 M1 GL S B sg13_lv_nmos w=1.500u l=0.700u ng=1
XU1 D1 GU M1 B sg13_lv_nmos w=5.250u l=0.500u ng=1
.ends stack_n_w1p5l0p7_w5p25l0p5_x1

.subckt pair_p_l0p5_w17p6_f4 G1 G2 D1 D2 S B
XM1 S S S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM2 D1 G1 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM3 D2 G2 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM4 D2 G2 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM5 D1 G1 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM6 S S S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM7 S S S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM8 D2 G2 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM9 D1 G1 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM10 D1 G1 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM11 D2 G2 S B sg13_lv_pmos w=4.400u l=0.500u ng=1
XM12 S S S B sg13_lv_pmos w=4.400u l=0.500u ng=1
.ends pair_p_l0p5_w17p6_f4

.subckt stack_n_w80p0l2p0f10_w27p0l0p5f4_x2 D1 D2 M1 M2 GU GL S B
XL1_1 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_2 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_3 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_4 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_5 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_6 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_7 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_8 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_9 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL1_10 M1 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XU1_1 D1 GU M1 B sg13_lv_nmos w=6.750u l=0.500u ng=1
XU1_2 D1 GU M1 B sg13_lv_nmos w=6.750u l=0.500u ng=1
XU1_3 D1 GU M1 B sg13_lv_nmos w=6.750u l=0.500u ng=1
XU1_4 D1 GU M1 B sg13_lv_nmos w=6.750u l=0.500u ng=1
XL2_1 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_2 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_3 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_4 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_5 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_6 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_7 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_8 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_9 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XL2_10 M2 GL S B sg13_lv_nmos w=8.000u l=2.000u ng=1
XU2_1 D2 GU M2 B sg13_lv_nmos w=6.750u l=0.500u ng=1
XU2_2 D2 GU M2 B sg13_lv_nmos w=6.750u l=0.500u ng=1
XU2_3 D2 GU M2 B sg13_lv_nmos w=6.750u l=0.500u ng=1
XU2_4 D2 GU M2 B sg13_lv_nmos w=6.750u l=0.500u ng=1
.ends stack_n_w80p0l2p0f10_w27p0l0p5f4_x2

.subckt cascode_n_w10p8l0p5f3 D G S B
XM_1 D G S B sg13_lv_nmos w=3.600u l=0.500u ng=1
XM_2 D G S B sg13_lv_nmos w=3.600u l=0.500u ng=1
XM_3 D G S B sg13_lv_nmos w=3.600u l=0.500u ng=1
.ends cascode_n_w10p8l0p5f3

.subckt mirror_p_l1p5_w8p6_r4x4 IN OUT1 S B
XM1 S S S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM2 IN IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM3 OUT1 IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM4 IN IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM5 OUT1 IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM6 IN IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM7 OUT1 IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM8 IN IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM9 OUT1 IN S B sg13_lv_pmos w=8.600u l=1.500u ng=1
XM10 S S S B sg13_lv_pmos w=8.600u l=1.500u ng=1
.ends mirror_p_l1p5_w8p6_r4x4

.subckt stack_p_w9p6l0p6f2_w33p0l0p5f6_x1_sw D1 M1 GU GL S B BU1
XL1_1 M1 GL S B sg13_lv_pmos w=4.800u l=0.600u ng=1
XL1_2 M1 GL S B sg13_lv_pmos w=4.800u l=0.600u ng=1
XU1_1 D1 GU M1 BU1 sg13_lv_pmos w=5.500u l=0.500u ng=1
XU1_2 D1 GU M1 BU1 sg13_lv_pmos w=5.500u l=0.500u ng=1
XU1_3 D1 GU M1 BU1 sg13_lv_pmos w=5.500u l=0.500u ng=1
XU1_4 D1 GU M1 BU1 sg13_lv_pmos w=5.500u l=0.500u ng=1
XU1_5 D1 GU M1 BU1 sg13_lv_pmos w=5.500u l=0.500u ng=1
XU1_6 D1 GU M1 BU1 sg13_lv_pmos w=5.500u l=0.500u ng=1
.ends stack_p_w9p6l0p6f2_w33p0l0p5f6_x1_sw

.subckt stack_n_w8p85l0p18f3_w1p6l0p7_x1 D1 M1 GU GL S B
XL1_1 M1 GL S B sg13_lv_nmos w=2.950u l=0.180u ng=1
XL1_2 M1 GL S B sg13_lv_nmos w=2.950u l=0.180u ng=1
XL1_3 M1 GL S B sg13_lv_nmos w=2.950u l=0.180u ng=1
XU1 D1 GU M1 B sg13_lv_nmos w=1.600u l=0.700u ng=1
.ends stack_n_w8p85l0p18f3_w1p6l0p7_x1

.subckt pushpull_nw4p91l0p4_pw22p88l0p6f4 DN GN SN BN DP GP SP BP
XN DN GN SN BN sg13_lv_nmos w=4.910u l=0.400u ng=1
XP_1 DP GP SP BP sg13_lv_pmos w=5.720u l=0.600u ng=1
XP_2 DP GP SP BP sg13_lv_pmos w=5.720u l=0.600u ng=1
XP_3 DP GP SP BP sg13_lv_pmos w=5.720u l=0.600u ng=1
XP_4 DP GP SP BP sg13_lv_pmos w=5.720u l=0.600u ng=1
.ends pushpull_nw4p91l0p4_pw22p88l0p6f4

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

.subckt caparray_w15p5_l15p5_1x1_nd PLUS MINUS
XC1 PLUS MINUS cap_cmim w=15.500u l=15.500u
.ends caparray_w15p5_l15p5_1x1_nd
.subckt opamp_ab VDD VSS INP INN OUT IBIAS
XIC IBIAS IBIAS ib VSS cascode_n_w4p0l1p0
XNB ib vgp pbc VSS VSS mirror_n_l2p0_w8p0_r2x2x2
XNC pb IBIAS pbc VSS cascode_n_w8p0l1p0
XPB pb tail vgn vbc VDD VDD mirror_p_l1p0_w7p13_r4x21x5x5
XCB vbc cbm vbc vbc VSS VSS stack_n_w1p5l0p7_w5p25l0p5_x1
XIN INN INP f1 f2 tail tail pair_p_l0p5_w17p6_f4
XFC xc b f1 f2 vbc ib VSS VSS stack_n_w80p0l2p0f10_w27p0l0p5f4_x2
XSH x vgn xc VSS cascode_n_w10p8l0p5f3
XTOP x a VDD VDD mirror_p_l1p5_w8p6_r4x4
XPS vgp pm vgp pm VDD VDD pm stack_p_w9p6l0p6f2_w33p0l0p5f6_x1_sw
XNS vgn nm vgn nm VSS VSS stack_n_w8p85l0p18f3_w1p6l0p7_x1
XAB a vgn b VSS b vgp a a pushpull_nw4p91l0p4_pw22p88l0p6f4
XOUT OUT b VSS VSS OUT a VDD VDD pushpull_nw5p86l0p18f2_pw88p0l0p4f22
XCC f2 OUT caparray_w7p7_l7p7_4x5
XCA a OUT caparray_w15p5_l15p5_1x1_nd
.ends opamp_ab
