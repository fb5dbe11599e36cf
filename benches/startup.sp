* opamp_ab start-up: follower at 0.5 V with 5 pF, VDD ramped from 0, then IBIAS stepped in

* Ramp time in us, 1 unless a row or --at sets it
.param ramp_us = 1

Vdd vdd 0 pwl(0 0 {ramp_us * 1e-6} {vdd})
Ibias vdd ibias 5u
Vinp inp 0 0.5
Xdut vdd 0 inp out out ibias opamp_ab
Cload out 0 5p

* Hand the supply and the ramp record's length to the control block
.csparam supply = {vdd}
.csparam ramp_stop = {(ramp_us + 9) * 1e-6}

.control
set num_threads=1

* Write named columns to 13 digits
set wr_singlescale
set wr_vecnames
set numdgt=12

* Ramp VDD from every node at 0 V
* Steps of at most 2 ns put both figures within 0.3 ns of runs with 0.5 ns steps at tt, 27 C.
tran 2n $&ramp_stop 0 2n uic
wrdata startup_ramp.dat v(vdd) v(inp) v(out)

* Hold VDD and step IBIAS in at 1 us
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @ibias[pwl] = [ 0 0 1u 0 1.01u 5u ]
* Keep the bias current for the record
save all @ibias[current]
tran 2n 7u 0 2n
wrdata startup_bias.dat v(inp) v(out) @ibias[current]
.endc
.end
