* opamp_ab input offset: unity-gain follower at 0.5 V with device mismatch
* Each sample is one run with its own mismatch; the offset is OUT less INP at DC.

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vinp inp 0 0.5
Xdut vdd 0 inp out out ibias opamp_ab
Cload out 0 5p

.control
set num_threads=1
op
let vos_mv = (v(out) - v(inp)) * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
