* opamp_ab loop gain: unity-gain follower at 0.5 V, 5 pF, Tian probe in the feedback path
* Run 1 injects a voltage (Vprobe), run 2 a current (Iprobe) at the same node, and the loop
* gain follows from both, as in Middlebrook's method, without opening the DC loop.
* iload_ua is a DC load on OUT: positive when OUT sources it, negative when OUT sinks it. It is 0
* unless a row sets it with at, so the locked rows keep their own runs.

* vout is the output's DC level. A source in series with the feedback path holds OUT there while
* both inputs stay at 0.5 V, so the feedback factor stays 1 and the input pair stays in its range.

.param iload_ua = 0
.param vin = 0.5
.param vout = 0.5

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vinp inp 0 {vin}
Xdut vdd 0 inp inn out ibias opamp_ab
Cload out 0 5p
Iload out 0 dc {iload_ua * 1e-6}

* Level shift and probe between the output and the inverting input
Vlevel out fb dc {vout - vin}
Vprobe fb inn dc 0 ac 1
Iprobe 0 inn dc 0 ac 0

.control
set num_threads=1
op
let iq = -i(vdd) * 1e6
let out_v = v(out)
echo "iq_ua = $&iq"
echo "out_v = $&out_v"

ac dec 40 1 10g
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 40 1 10g

* Combine the voltage and the current loop gains of the two runs
let tv = -ac1.v(out) / ac1.v(inn)
let ti = -ac2.i(vprobe) / (ac2.i(vprobe) + 1)
let tloop = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
meas ac gain_low find tdb at=10
let dc_gain_db = gain_low
meas ac gbw_hz when tdb=0 cross=LAST
meas ac phase_at_gbw find tph at=gbw_hz
let gbw_mhz = gbw_hz / 1e6
let phase_margin_deg = 180 + phase_at_gbw
meas ac f180_hz when tph=-180 cross=1
meas ac gain_at_f180 find tdb at=f180_hz
let gain_margin_db = -gain_at_f180
echo "dc_gain_db = $&dc_gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "gain_margin_db = $&gain_margin_db"
.endc
.end
