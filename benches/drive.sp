* opamp_ab output drive: the current that OUT sinks at 0.15 V and sources at VDD - 0.15 V
* One copy, run twice. Its output is held by a source and its inputs are 0.2 V apart around 0.5 V,
* which steers the whole tail to one side, so the output stage gives all that it can. The source
* level follows the supply, so that a run at 1.08 V holds OUT 0.15 V below VDD as at 1.2 V.

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vinp inp 0 0.4
Vinn inn 0 0.6
Xdut vdd 0 inp inn out ibias opamp_ab
Vout out 0 0.15

.control
set num_threads=1

* Sinking: INP below INN drives OUT low, held 0.15 V above VSS
op
let sink_ua = -i(vout) * 1e6
echo "sink_ua = $&sink_ua"

* Sourcing: INP above INN drives OUT high, held 0.15 V below VDD
let high_v = v(vdd) - 0.15
alter vinp dc = 0.6
alter vinn dc = 0.4
alter vout dc = $&high_v
op
let source_ua = i(vout) * 1e6
let below_v = v(vdd) - v(out)
echo "source_ua = $&source_ua"
echo "source_below_vdd_v = $&below_v"
.endc
.end
