* opamp_ab load step and slew: follower at 0.5 V with 5 pF

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xdut vdd 0 inp out out ibias opamp_ab
Cload out 0 5p

* Load steps at 0.5 V, sourcing then sinking 50 uA
Vsense out sense 0
Iload sense 0 PWL(0 0 1u 0 1.01u 50u 6u 50u 6.01u 0 11u 0 11.01u -50u 16u -50u 16.01u 0)

* Input steps after the load steps
* The step runs from 0.1 to 0.65 V, 0.55 V and not 0.6 V. The follower's gain error reaches 1 %
* near 0.66 V at ss, -40 C, where the input pair's tail runs out of headroom, and near 0.085 V at
* ff, 125 C, where the output NMOS leaves saturation, so no 0.6 V step fits at every corner.
Vinp inp 0 PWL(0 0.5 21u 0.5 21.001u 0.1 24u 0.1 24.001u 0.65 27u 0.65 27.001u 0.1 30u 0.1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Tighten reltol and trtol so that the time step follows the loop's ringing near 80 MHz, which
* decides when the output enters its settling band of about 0.1 mV. A maximum step of 1 ns gets
* within 8 % of a 0.2 ns reference and takes five times as long.
option reltol=1e-6 trtol=1
tran 10n 30u 0 10n
wrdata load_step.dat v(inp) v(out) i(vsense)
.endc
.end
