* Push-pull pair characterisation: gain of the inverting stage, both devices at one drain current
* Each pair has SN and BN at 0, SP and BP at VDD and its drains joined as the output, held at
* mid-supply through 1 GH. A servo on each gate integrates on 1 F the error between the set current
* and the current out of the device's source, so at 1 kHz the stage is open and both gates carry
* the same 1 V of AC.

Vdd vdd 0 {vdd}
Emid mid 0 vdd 0 0.5
Vin in 0 dc 0 ac 1

* Clamp each servo node to the rails. Without the clamps the ss run at 27 C settled with the
* 0.13 um NMOS gate at 15 kV, where the PSP model happens to give the set current again.
.model clamp d

* pushpull_nw1p0l0p5_pw2p0l0p5, 2 uA
X1 o1 gn1 sn1 0 o1 gp1 sp1 vdd pushpull_nw1p0l0p5_pw2p0l0p5
Vsn1 sn1 0 0
Vsp1 vdd sp1 0
L1 o1 mid 1e9
En1 gn1 cn1 in 0 1
In1 0 cn1 2u
Fn1 cn1 0 Vsn1 1
Cn1 cn1 0 1
Dn1a cn1 vdd clamp
Dn1b 0 cn1 clamp
Ep1 gp1 cp1 in 0 1
Ip1 cp1 0 2u
Fp1 0 cp1 Vsp1 1
Cp1 cp1 0 1
Dp1a cp1 vdd clamp
Dp1b 0 cp1 clamp

* pushpull_nw4p0l1p0f2_pw12p0l1p0f3, 5 uA
X2 o2 gn2 sn2 0 o2 gp2 sp2 vdd pushpull_nw4p0l1p0f2_pw12p0l1p0f3
Vsn2 sn2 0 0
Vsp2 vdd sp2 0
L2 o2 mid 1e9
En2 gn2 cn2 in 0 1
In2 0 cn2 5u
Fn2 cn2 0 Vsn2 1
Cn2 cn2 0 1
Dn2a cn2 vdd clamp
Dn2b 0 cn2 clamp
Ep2 gp2 cp2 in 0 1
Ip2 cp2 0 5u
Fp2 0 cp2 Vsp2 1
Cp2 cp2 0 1
Dp2a cp2 vdd clamp
Dp2b 0 cp2 clamp

* pushpull_nw2p0l0p13_pw6p0l0p13f2, 20 uA
X3 o3 gn3 sn3 0 o3 gp3 sp3 vdd pushpull_nw2p0l0p13_pw6p0l0p13f2
Vsn3 sn3 0 0
Vsp3 vdd sp3 0
L3 o3 mid 1e9
En3 gn3 cn3 in 0 1
In3 0 cn3 20u
Fn3 cn3 0 Vsn3 1
Cn3 cn3 0 1
Dn3a cn3 vdd clamp
Dn3b 0 cn3 clamp
Ep3 gp3 cp3 in 0 1
Ip3 cp3 0 20u
Fp3 0 cp3 Vsp3 1
Cp3 cp3 0 1
Dp3a cp3 vdd clamp
Dp3b 0 cp3 clamp

* pushpull_nw4p91l0p4_pw22p88l0p6f4, 5 uA
X4 o4 gn4 sn4 0 o4 gp4 sp4 vdd pushpull_nw4p91l0p4_pw22p88l0p6f4
Vsn4 sn4 0 0
Vsp4 vdd sp4 0
L4 o4 mid 1e9
En4 gn4 cn4 in 0 1
In4 0 cn4 5u
Fn4 cn4 0 Vsn4 1
Cn4 cn4 0 1
Dn4a cn4 vdd clamp
Dn4b 0 cn4 clamp
Ep4 gp4 cp4 in 0 1
Ip4 cp4 0 5u
Fp4 0 cp4 Vsp4 1
Cp4 cp4 0 1
Dp4a cp4 vdd clamp
Dp4b 0 cp4 clamp

* pushpull_nw5p86l0p18f2_pw88p0l0p4f22, 50 uA
X5 o5 gn5 sn5 0 o5 gp5 sp5 vdd pushpull_nw5p86l0p18f2_pw88p0l0p4f22
Vsn5 sn5 0 0
Vsp5 vdd sp5 0
L5 o5 mid 1e9
En5 gn5 cn5 in 0 1
In5 0 cn5 50u
Fn5 cn5 0 Vsn5 1
Cn5 cn5 0 1
Dn5a cn5 vdd clamp
Dn5b 0 cn5 clamp
Ep5 gp5 cp5 in 0 1
Ip5 cp5 0 50u
Fp5 0 cp5 Vsp5 1
Cp5 cp5 0 1
Dp5a cp5 vdd clamp
Dp5b 0 cp5 clamp
.nodeset v(cn1)=0.4 v(cp1)=0.8 v(cn2)=0.4 v(cp2)=0.8 v(cn3)=0.4 v(cp3)=0.8 v(cn4)=0.4 v(cp4)=0.8 v(cn5)=0.4 v(cp5)=0.8

.control
set num_threads=1
op

* Keep a pair's gain only where both servos reached the set current and the output sits
* at mid-supply; a pair that missed prints 0, which fails the row
let ok1 = abs(i(Vsn1) / 2u - 1) lt 1e-3 and abs(i(Vsp1) / 2u - 1) lt 1e-3 and abs(v(o1) - v(mid)) lt 1e-3
set ok1 = $&ok1
let ok2 = abs(i(Vsn2) / 5u - 1) lt 1e-3 and abs(i(Vsp2) / 5u - 1) lt 1e-3 and abs(v(o2) - v(mid)) lt 1e-3
set ok2 = $&ok2
let ok3 = abs(i(Vsn3) / 20u - 1) lt 1e-3 and abs(i(Vsp3) / 20u - 1) lt 1e-3 and abs(v(o3) - v(mid)) lt 1e-3
set ok3 = $&ok3
let ok4 = abs(i(Vsn4) / 5u - 1) lt 1e-3 and abs(i(Vsp4) / 5u - 1) lt 1e-3 and abs(v(o4) - v(mid)) lt 1e-3
set ok4 = $&ok4
let ok5 = abs(i(Vsn5) / 50u - 1) lt 1e-3 and abs(i(Vsp5) / 50u - 1) lt 1e-3 and abs(v(o5) - v(mid)) lt 1e-3
set ok5 = $&ok5

ac lin 1 1k 1k
* gain from both gates to the joined drains
let g1 = abs(v(o1) / v(in)) * $ok1
let g2 = abs(v(o2) / v(in)) * $ok2
let g3 = abs(v(o3) / v(in)) * $ok3
let g4 = abs(v(o4) / v(in)) * $ok4
let g5 = abs(v(o5) / v(in)) * $ok5
echo "gain = $&g1"
echo "gain = $&g2"
echo "gain = $&g3"
echo "gain = $&g4"
echo "gain = $&g5"
.endc
.end
