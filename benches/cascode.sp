* Cascode output resistance at 1 kHz
* NMOS drains are held at 0.8 V and PMOS drains at VDD - 0.8 V. A servo of gain 100 on the lower
* gate (on the gate of a single cascode) sets that drain voltage at the chosen current, and 1 GOhm
* with 1 F keeps the gate still at AC, so |v| at the top drain for 1 A of AC is the output
* resistance. Further drains of a cell are held at the same voltage.

Vdd vdd 0 {vdd}
Vdn dn 0 0.8
Vdp vdd dp 0.8

* stack_n_w4p0l1p0_w4p0l0p5_x1, 10 uA
X1 d1 m11 gu1 gl1 0 0 stack_n_w4p0l1p0_w4p0l0p5_x1
Vu1 gu1 0 0.79
I1 vdd d1 dc 10u ac 1
E1 e1 0 d1 dn 100
R1 e1 gl1 1g
C1 gl1 0 1

* stack_n_w8p0l2p0f2_w4p0l0p5f2_x3, 10 uA
X2 d2 dn dn m21 m22 m23 gu2 gl2 0 0 stack_n_w8p0l2p0f2_w4p0l0p5f2_x3
Vu2 gu2 0 0.8
I2 vdd d2 dc 10u ac 1
E2 e2 0 d2 dn 100
R2 e2 gl2 1g
C2 gl2 0 1

* stack_p_w3p0l0p5_w3p0l0p5_x1, 5 uA
X3 d3 m31 gu3 gl3 vdd vdd stack_p_w3p0l0p5_w3p0l0p5_x1
Vu3 vdd gu3 0.94
I3 d3 0 dc 5u ac 1
E3 e3 0 d3 dp 100
R3 e3 gl3 1g
C3 gl3 0 1

* stack_p_w6p0l1p0f2_w6p0l0p5f2_x2, 10 uA
X4 d4 dp m41 m42 gu4 gl4 vdd vdd stack_p_w6p0l1p0f2_w6p0l0p5f2_x2
Vu4 vdd gu4 0.94
I4 d4 0 dc 10u ac 1
E4 e4 0 d4 dp 100
R4 e4 gl4 1g
C4 gl4 0 1

* stack_p_w4p0l1p0_w8p0l0p5f2_x2_sw, 5 uA, each upper N-well on its own middle node
X5 d5 dp m51 m52 gu5 gl5 vdd vdd m51 m52 stack_p_w4p0l1p0_w8p0l0p5f2_x2_sw
Vu5 vdd gu5 0.825
I5 d5 0 dc 5u ac 1
E5 e5 0 d5 dp 100
R5 e5 gl5 1g
C5 gl5 0 1

* stack_n_w1p5l0p7_w5p25l0p5_x1 (cascode bias), 7 uA
X6 d6 m61 gu6 gl6 0 0 stack_n_w1p5l0p7_w5p25l0p5_x1
Vu6 gu6 0 0.75
I6 vdd d6 dc 7u ac 1
E6 e6 0 d6 dn 100
R6 e6 gl6 1g
C6 gl6 0 1

* stack_n_w80p0l2p0f10_w27p0l0p5f4_x2 (fold), 10.4 uA a cascode
* Each middle node takes the input pair's 13.2 uA as well, so a sink carries 23.6 uA.
X7 d7 dn m71 m72 gu7 gl7 0 0 stack_n_w80p0l2p0f10_w27p0l0p5f4_x2
Vu7 gu7 0 0.7
I7 vdd d7 dc 10.4u ac 1
Ip71 vdd m71 13.2u
Ip72 vdd m72 13.2u
E7 e7 0 d7 dn 100
R7 e7 gl7 1g
C7 gl7 0 1

* stack_p_w9p6l0p6f2_w33p0l0p5f6_x1_sw (PMOS class-AB stack), 5.5 uA
X8 d8 m81 gu8 gl8 vdd vdd m81 stack_p_w9p6l0p6f2_w33p0l0p5f6_x1_sw
Vu8 vdd gu8 0.79
I8 d8 0 dc 5.5u ac 1
E8 e8 0 d8 dp 100
R8 e8 gl8 1g
C8 gl8 0 1

* stack_n_w8p85l0p18f3_w1p6l0p7_x1 (NMOS class-AB stack), 6.3 uA
X9 d9 m91 gu9 gl9 0 0 stack_n_w8p85l0p18f3_w1p6l0p7_x1
Vu9 gu9 0 0.83
I9 vdd d9 dc 6.3u ac 1
E9 e9 0 d9 dn 100
R9 e9 gl9 1g
C9 gl9 0 1

* cascode_n_w2p0l0p5, 5 uA over 60 kOhm
X10 d10 g10 s10 0 cascode_n_w2p0l0p5
Rs10 s10 0 60k
I10 vdd d10 dc 5u ac 1
E10 e10 0 d10 dn 100
R10 e10 g10 1g
C10 g10 0 1

* cascode_p_w8p0l1p0f2, 10 uA under 30 kOhm
X11 d11 g11 s11 vdd cascode_p_w8p0l1p0f2
Rs11 s11 vdd 30k
I11 d11 0 dc 10u ac 1
E11 e11 0 d11 dp 100
R11 e11 g11 1g
C11 g11 0 1

* cascode_p_w3p0l0p3, 5 uA under 60 kOhm
X12 d12 g12 s12 vdd cascode_p_w3p0l0p3
Rs12 s12 vdd 60k
I12 d12 0 dc 5u ac 1
E12 e12 0 d12 dp 100
R12 e12 g12 1g
C12 g12 0 1

* cascode_n_w10p8l0p5f3 (shield), 10.4 uA over 30 kOhm
X13 d13 g13 s13 0 cascode_n_w10p8l0p5f3
Rs13 s13 0 30k
I13 vdd d13 dc 10.4u ac 1
E13 e13 0 d13 dn 100
R13 e13 g13 1g
C13 g13 0 1

* cascode_n_w4p0l1p0 (IBIAS input cascode), 5 uA over 60 kOhm
X14 d14 g14 s14 0 cascode_n_w4p0l1p0
Rs14 s14 0 60k
I14 vdd d14 dc 5u ac 1
E14 e14 0 d14 dn 100
R14 e14 g14 1g
C14 g14 0 1

* cascode_n_w8p0l1p0 (cascode of the PMOS bias diode's feed), 5 uA over 60 kOhm
X15 d15 g15 s15 0 cascode_n_w8p0l1p0
Rs15 s15 0 60k
I15 vdd d15 dc 5u ac 1
E15 e15 0 d15 dn 100
R15 e15 g15 1g
C15 g15 0 1

.control
set num_threads=1
op

* Stop with an error when a servo misses its drain voltage. This happens when ngspice falls back to
* a transient operating point, because the 1 F capacitors then hold the gates near 0 V.
foreach node d1 d2 d6 d7 d9 d10 d13 d14 d15
  if abs(v($node) - v(dn)) > 0.02
    echo "error: servo missed the drain voltage at $node"
    quit 1
  end
end
foreach node d3 d4 d5 d8 d11 d12
  if abs(v($node) - v(dp)) > 0.02
    echo "error: servo missed the drain voltage at $node"
    quit 1
  end
end

ac lin 1 1k 1k

* stacks
let r1 = mag(v(d1)) / 1e6
let r2 = mag(v(d2)) / 1e6
let r3 = mag(v(d3)) / 1e6
let r4 = mag(v(d4)) / 1e6
let r5 = mag(v(d5)) / 1e6
let r6 = mag(v(d6)) / 1e6
let r7 = mag(v(d7)) / 1e6
let r8 = mag(v(d8)) / 1e6
let r9 = mag(v(d9)) / 1e6
echo "rout_mohm = $&r1"
echo "rout_mohm = $&r2"
echo "rout_mohm = $&r3"
echo "rout_mohm = $&r4"
echo "rout_mohm = $&r5"
echo "rout_mohm = $&r6"
echo "rout_mohm = $&r7"
echo "rout_mohm = $&r8"
echo "rout_mohm = $&r9"

* single cascodes
let r10 = mag(v(d10)) / 1e6
let r11 = mag(v(d11)) / 1e6
let r12 = mag(v(d12)) / 1e6
let r13 = mag(v(d13)) / 1e6
let r14 = mag(v(d14)) / 1e6
let r15 = mag(v(d15)) / 1e6
echo "cascode_rout_mohm = $&r10"
echo "cascode_rout_mohm = $&r11"
echo "cascode_rout_mohm = $&r12"
echo "cascode_rout_mohm = $&r13"
echo "cascode_rout_mohm = $&r14"
echo "cascode_rout_mohm = $&r15"
.endc
.end
