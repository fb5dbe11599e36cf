* Capacitor array characterisation: PLUS to MINUS capacitance over the hand figure at cap_typ
* Every PLUS carries 1 V of AC at 1 MHz from one source. Each MINUS returns to ground through its own
* 0 V source, so the current sensed there leaves out the capacitance of either plate to the substrate.
* Each hand figure is units x (carea w l + cjsw 2 (w + l)) with w and l in um.

.param carea = 1.5e-15
.param cjsw = 40e-18

Vac plus 0 dc 0 ac 1

* caparray_w4p0_l4p0_2x2
.param hand1 = {4 * (carea * 4.0 * 4.0 + cjsw * 2 * (4.0 + 4.0))}
X1 plus m1 caparray_w4p0_l4p0_2x2
Vm1 m1 0 0

* caparray_w10p0_l5p0_2x3
.param hand2 = {6 * (carea * 10.0 * 5.0 + cjsw * 2 * (10.0 + 5.0))}
X2 plus m2 caparray_w10p0_l5p0_2x3
Vm2 m2 0 0

* caparray_w6p0_l6p0_1x1_nd
.param hand3 = {1 * (carea * 6.0 * 6.0 + cjsw * 2 * (6.0 + 6.0))}
X3 plus m3 caparray_w6p0_l6p0_1x1_nd
Vm3 m3 0 0

* caparray_w7p7_l7p7_4x5
.param hand4 = {20 * (carea * 7.7 * 7.7 + cjsw * 2 * (7.7 + 7.7))}
X4 plus m4 caparray_w7p7_l7p7_4x5
Vm4 m4 0 0

* caparray_w15p5_l15p5_1x1_nd
.param hand5 = {1 * (carea * 15.5 * 15.5 + cjsw * 2 * (15.5 + 15.5))}
X5 plus m5 caparray_w15p5_l15p5_1x1_nd
Vm5 m5 0 0

* Hand the nominals to the control block
.csparam hand1 = {hand1}
.csparam hand2 = {hand2}
.csparam hand3 = {hand3}
.csparam hand4 = {hand4}
.csparam hand5 = {hand5}

.control
set num_threads=1
ac lin 1 1meg 1meg
* C is the sensed current over 2 pi f for 1 V
let r1 = abs(i(Vm1)) / (2 * pi * 1e6) / hand1
let r2 = abs(i(Vm2)) / (2 * pi * 1e6) / hand2
let r3 = abs(i(Vm3)) / (2 * pi * 1e6) / hand3
let r4 = abs(i(Vm4)) / (2 * pi * 1e6) / hand4
let r5 = abs(i(Vm5)) / (2 * pi * 1e6) / hand5
echo "cap_ratio = $&r1"
echo "cap_ratio = $&r2"
echo "cap_ratio = $&r3"
echo "cap_ratio = $&r4"
echo "cap_ratio = $&r5"
.endc
.end
