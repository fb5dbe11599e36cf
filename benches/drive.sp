* opamp_ab output drive: the current that OUT sinks at 0.15 V and sources at 1.05 V
* Each copy has its output held by a source and its inputs 0.2 V apart around 0.5 V, which
* steers the whole tail to one side, so the output stage gives all that it can.

Vdd vdd 0 {vdd}

* Sinking copy: INP below INN drives OUT low
Ibias1 vdd ibias1 5u
Vinp1 inp1 0 0.4
Vinn1 inn1 0 0.6
Xsink vdd 0 inp1 inn1 low ibias1 opamp_ab
Vlow low 0 0.15

* Sourcing copy: INP above INN drives OUT high
Ibias2 vdd ibias2 5u
Vinp2 inp2 0 0.6
Vinn2 inn2 0 0.4
Xsource vdd 0 inp2 inn2 high ibias2 opamp_ab
Vhigh high 0 1.05

.control
set num_threads=1
op
let sink_ua = -i(vlow) * 1e6
let source_ua = i(vhigh) * 1e6
echo "sink_ua = $&sink_ua"
echo "source_ua = $&source_ua"
.endc
.end
