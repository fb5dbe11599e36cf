* opamp_ab output swing: inverting gain of -1 around 0.5 V, 5 pF and 10 kOhm to 0.6 V

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vinp inp 0 0.5
Xdut vdd 0 inp inn out ibias opamp_ab

* Input and feedback resistors
Vin in 0 0.5
Rin in inn 100k
Rfb inn out 100k

* Output load
Cload out 0 5p
Vload mid 0 0.6
Rload out mid 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the output past both rails
dc Vin -0.3 1.3 1m
wrdata swing.dat v(in) v(out) v(vdd)
.endc
.end
