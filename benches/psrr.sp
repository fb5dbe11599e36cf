* opamp_ab supply rejection: unity-gain follower at 0.5 V, 5 pF, square-wave aggressor on VDD
* iload_ua is a DC load on OUT as in the loop bench, positive when OUT sources it.

.param iload_ua = 0

* Supply shared with sg13g2_stdcell logic, 20 mV peak to peak around {vdd}, 1 ns edges
Vsupply rail 0 dc {vdd} ac 1
Vaggressor vdd rail dc 0 pulse(-10m 10m 0 1n 1n 49.999u 100u)
Ibias vdd ibias 5u

Vinp inp 0 0.5
Xdut vdd 0 inp out out ibias opamp_ab
Cload out 0 5p
Iload out 0 dc {iload_ua * 1e-6}

* The output moves by tens of microvolts on 0.5 V, which the default reltol cannot resolve.
* Gear is used because trapezoidal steps ring after every edge and need several periods to settle.
.option method=gear reltol=1e-6 vntol=1n

.control
set num_threads=1

* Write named columns to 13 digits
set wr_singlescale
set wr_vecnames
set numdgt=12

* Take the small-signal reference at both frequencies
ac lin 1 10k 10k
let out_mag = mag(v(out))
wrdata psrr_ac_10k.dat out_mag
ac lin 1 1meg 1meg
let out_mag = mag(v(out))
wrdata psrr_ac_1m.dat out_mag

* Run 3 periods at 10 kHz, in steps of 1/200 period
tran 0.5u 300u 0 0.5u
wrdata psrr_10k.dat v(out) v(vdd)

* Run 20 periods at 1 MHz, in steps of 1/200 period
alter @vaggressor[pulse] = [ -10m 10m 0 1n 1n 0.499u 1u ]
tran 5n 20u 0 5n
wrdata psrr_1m.dat v(out) v(vdd)
.endc
.end
