* Current mirror characterisation: output ratio error with VDS matched to the diode
* Every NMOS diode takes 5 uA per unit from VDD, every PMOS diode gives 5 uA per unit to ground.
* Each output is held at its diode's voltage, so the figure shows the drawn ratio, not the output conductance.

Vdd vdd 0 {vdd}

* mirror_n_l1p0_w2p0_r1x4
I1 vdd n1in 5u
X1 n1in n1o1 0 0 mirror_n_l1p0_w2p0_r1x4
E1o1 n1e1 0 n1in 0 1
V1o1 n1e1 n1o1 0

* mirror_n_l2p0_w4p0_r1x2x5
I2 vdd n2in 5u
X2 n2in n2o1 n2o2 0 0 mirror_n_l2p0_w4p0_r1x2x5
E2o1 n2e1 0 n2in 0 1
V2o1 n2e1 n2o1 0
E2o2 n2e2 0 n2in 0 1
V2o2 n2e2 n2o2 0

* mirror_n_l0p5_w1p0_r2x2_d2
I3 vdd n3in 10u
X3 n3in n3o1 0 0 mirror_n_l0p5_w1p0_r2x2_d2
E3o1 n3e1 0 n3in 0 1
V3o1 n3e1 n3o1 0

* mirror_p_l1p0_w2p0_r1x3
I4 p4in 0 5u
X4 p4in p4o1 vdd vdd mirror_p_l1p0_w2p0_r1x3
E4o1 p4e1 0 p4in 0 1
V4o1 p4o1 p4e1 0

* mirror_p_l0p5_w5p0_r1x1x2
I5 p5in 0 5u
X5 p5in p5o1 p5o2 vdd vdd mirror_p_l0p5_w5p0_r1x1x2
E5o1 p5e1 0 p5in 0 1
V5o1 p5o1 p5e1 0
E5o2 p5e2 0 p5in 0 1
V5o2 p5o2 p5e2 0

* mirror_p_l2p0_w1p5_r2x4
I6 p6in 0 10u
X6 p6in p6o1 vdd vdd mirror_p_l2p0_w1p5_r2x4
E6o1 p6e1 0 p6in 0 1
V6o1 p6o1 p6e1 0

* mirror_n_l2p0_w8p0_r2x2x2 (the op-amp's NMOS bias mirror)
I7 vdd n7in 10u
X7 n7in n7o1 n7o2 0 0 mirror_n_l2p0_w8p0_r2x2x2
E7o1 n7e1 0 n7in 0 1
V7o1 n7e1 n7o1 0
E7o2 n7e2 0 n7in 0 1
V7o2 n7e2 n7o2 0

* mirror_p_l1p0_w7p13_r4x21x5x5 (the op-amp's PMOS bias mirror)
I8 p8in 0 20u
X8 p8in p8o1 p8o2 p8o3 vdd vdd mirror_p_l1p0_w7p13_r4x21x5x5
E8o1 p8e1 0 p8in 0 1
V8o1 p8o1 p8e1 0
E8o2 p8e2 0 p8in 0 1
V8o2 p8o2 p8e2 0
E8o3 p8e3 0 p8in 0 1
V8o3 p8o3 p8e3 0

* mirror_p_l1p5_w8p6_r4x4 (the op-amp's top mirror)
I9 p9in 0 20u
X9 p9in p9o1 vdd vdd mirror_p_l1p5_w8p6_r4x4
E9o1 p9e1 0 p9in 0 1
V9o1 p9o1 p9e1 0

.control
set num_threads=1
op
* each output against its ratio times the unit current
let e1 = (i(V1o1) / 20u - 1) * 100
let e2 = (i(V2o1) / 10u - 1) * 100
let e3 = (i(V2o2) / 25u - 1) * 100
let e4 = (i(V3o1) / 10u - 1) * 100
let e5 = (i(V4o1) / 15u - 1) * 100
let e6 = (i(V5o1) / 5u - 1) * 100
let e7 = (i(V5o2) / 10u - 1) * 100
let e8 = (i(V6o1) / 20u - 1) * 100
let e9 = (i(V7o1) / 10u - 1) * 100
let e10 = (i(V7o2) / 10u - 1) * 100
let e11 = (i(V8o1) / 105u - 1) * 100
let e12 = (i(V8o2) / 25u - 1) * 100
let e13 = (i(V8o3) / 25u - 1) * 100
let e14 = (i(V9o1) / 20u - 1) * 100
echo "ratio_err_pct = $&e1"
echo "ratio_err_pct = $&e2"
echo "ratio_err_pct = $&e3"
echo "ratio_err_pct = $&e4"
echo "ratio_err_pct = $&e5"
echo "ratio_err_pct = $&e6"
echo "ratio_err_pct = $&e7"
echo "ratio_err_pct = $&e8"
echo "ratio_err_pct = $&e9"
echo "ratio_err_pct = $&e10"
echo "ratio_err_pct = $&e11"
echo "ratio_err_pct = $&e12"
echo "ratio_err_pct = $&e13"
echo "ratio_err_pct = $&e14"
.endc
.end
