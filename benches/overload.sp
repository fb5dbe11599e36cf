* opamp_ab overload recovery: a follower driven past its input range, an inverter driven into both rails
* The follower is Xdut with its output on out, because the crossings study's routing estimate reaches
* the block by those names. The inverter runs without the estimate.

Vdd vdd 0 {vdd}

* Follower with 5 pF, INP from 0.5 V to 0.9 V for 2 us, above the top of the input range
Ibias vdd ibias 5u
Vinp inp 0 PWL(0 0.5 1u 0.5 1.005u 0.9 3u 0.9 3.005u 0.5)
Xdut vdd 0 inp out out ibias opamp_ab
Cload out 0 5p

* Inverter of gain -1 around half the supply with 5 pF, OUT into VDD for 2 us, later into VSS for 2 us
Ibias_inv vdd ibias_inv 5u
Vmid mid 0 {vdd / 2}
Vin in 0 PWL(0 {vdd / 2} 1u {vdd / 2} 1.005u 0 3u 0 3.005u {vdd / 2}
+ 6u {vdd / 2} 6.005u {vdd} 8u {vdd} 8.005u {vdd / 2})
Rin in sum 100k
Rfb sum out_inv 100k
Xinv vdd 0 mid sum out_inv ibias_inv opamp_ab
Cload_inv out_inv 0 5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Tighten reltol so that the time step follows the few-mV kick of OUT during a 5 ns input edge. At the
* default the kick on the follower's return edge reads 2.7 mV, against 5.0 mV at a 0.5 ns step.
option reltol=1e-5
tran 1n 11u 0 2n
wrdata overload.dat v(inp) v(in) v(out) v(out_inv)
.endc
.end
