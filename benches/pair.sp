* Differential pair characterisation: transconductance per unit of drain current
* Each pair takes a 20 uA tail, 10 uA a side. NMOS pairs have their gates at 0.6 V and drains
* held at 0.9 V; PMOS pairs have their gates at 0.5 V, drains at 0.3 V and the N-well on the
* common source. The gates carry +-0.5 V of AC, so gm is the differential drain current.

Vdd vdd 0 {vdd}
Vcmn cmn 0 0.6
Vcmp cmp 0 0.5
Vdn dn 0 0.9
Vdp dp 0 0.3
Eap gp1 cmp ac1 0 1
Ean gp2 cmp ac1 0 -1
Ebp gn1 cmn ac1 0 1
Ebn gn2 cmn ac1 0 -1
Vac ac1 0 dc 0 ac 0.5

* pair_n_l1p0_w4p0_f4
It1 s1 0 20u
X1 gn1 gn2 d11 d12 s1 0 pair_n_l1p0_w4p0_f4
V11 dn d11 0
V12 dn d12 0

* pair_n_l0p5_w8p0_f2
It2 s2 0 20u
X2 gn1 gn2 d21 d22 s2 0 pair_n_l0p5_w8p0_f2
V21 dn d21 0
V22 dn d22 0

* pair_n_l2p0_w2p0_f2_d2
It3 s3 0 20u
X3 gn1 gn2 d31 d32 s3 0 pair_n_l2p0_w2p0_f2_d2
V31 dn d31 0
V32 dn d32 0

* pair_p_l1p0_w20p0_f4
It4 vdd s4 20u
X4 gp1 gp2 d41 d42 s4 s4 pair_p_l1p0_w20p0_f4
V41 d41 dp 0
V42 d42 dp 0

* pair_p_l0p5_w8p0_f2
It5 vdd s5 20u
X5 gp1 gp2 d51 d52 s5 s5 pair_p_l0p5_w8p0_f2
V51 d51 dp 0
V52 d52 dp 0

* pair_p_l2p0_w6p0_f6
It6 vdd s6 20u
X6 gp1 gp2 d61 d62 s6 s6 pair_p_l2p0_w6p0_f6
V61 d61 dp 0
V62 d62 dp 0

* pair_p_l0p5_w17p6_f4 (the op-amp's input pair)
It7 vdd s7 20u
X7 gp1 gp2 d71 d72 s7 s7 pair_p_l0p5_w17p6_f4
V71 d71 dp 0
V72 d72 dp 0

.control
set num_threads=1
ac lin 1 1k 1k
* gm is the differential drain current for 1 V differential in; divide by 10 uA a side
let g1 = abs(i(V11) - i(V12)) / 10u
let g2 = abs(i(V21) - i(V22)) / 10u
let g3 = abs(i(V31) - i(V32)) / 10u
let g4 = abs(i(V41) - i(V42)) / 10u
let g5 = abs(i(V51) - i(V52)) / 10u
let g6 = abs(i(V61) - i(V62)) / 10u
let g7 = abs(i(V71) - i(V72)) / 10u
echo "gm_per_id = $&g1"
echo "gm_per_id = $&g2"
echo "gm_per_id = $&g3"
echo "gm_per_id = $&g4"
echo "gm_per_id = $&g5"
echo "gm_per_id = $&g6"
echo "gm_per_id = $&g7"
.endc
.end
