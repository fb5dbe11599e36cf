Design decisions
================

These are the places where the built design differs from the plan or fills a gap that the
plan left open, each with its reason. They get the same review as the plan.

Primitives with every terminal a port
-------------------------------------

``PushPullPair`` has the eight ports DN, GN, SN, BN, DP, GP, SP and BP, and ``CascodeStack``
brings out the middle node of each stack and both gate lines. The block wires them. The output
stage ties DN and DP to OUT, while the class-AB floating pair is a second ``PushPullPair``
wired source to drain between nodes A and B, with its PMOS in an N-well tied to A. The two
diode stacks of the class-AB control and the cascode bias are ``CascodeStack`` instances whose
gates are tied to their own drains. The plan names no primitive for these devices, and the
block must be built only from primitives. Because a floating pair has its drains on different
nodes, the output stage's drain strap on Metal2 is the block's wiring and not part of the
primitive.

``CascodeStack(split_well=True)`` puts each upper PMOS device in an N-well of its own with its
own port BU1, so the upper diode of the PMOS class-AB stack sits in a well tied to its source
and has no body effect.

Cascode bias
------------

The NMOS cascode gates are biased by a stack of two NMOS devices whose gates are both on the
top drain, fed by 5 uA. The lower device runs in triode and its drain voltage is copied to the
sinks' drains, because the sinks run in weak inversion and a single diode-connected device
with a smaller W/L moves VGS by only a few thermal voltages there. The lower device's size
(1.5 by 0.7 um) sets the split of node B's headroom between sink and cascode. It was chosen by
a sweep of the lower device at ff, 125 C while sourcing 50 uA, where the headroom is tightest.

Knee of a device
----------------

``rapt opcheck`` takes the knee as the VDS at which the output conductance has doubled from
its saturated value, and the saturated value at each VDS is read from a straight line fitted
to 1/gds between 0.5 and 0.9 V. Channel-length modulation keeps 1/gds close to such a line,
and PSP's PMOS gds is still falling at 0.9 V. A single reference point at 0.6 V put the knee
of every PMOS between 0.30 and 0.38 V whatever its overdrive, which is half the reference and
says nothing about triode. Against the fitted line the knee of an 8 by 1 um PMOS at 5 uA is
about 0.17 V at tt, 27 C, near its ``vdss`` of 0.16 V.

Current budget
--------------

The NMOS bias branches carry one 5 uA unit each. The PMOS bias diode takes its 5 uA through the
cascode described below and has four units, so each unit of the PMOS bias mirror is meant to
carry 1.25 uA, the tail 21 units (26.3 uA) and the NMOS class-AB stack and the cascode bias five
units each. The plan's budget had 10 uA in the bias branches. At tt, 27 C the op-amp draws
114.2 uA (IBIAS included) against the plan's 125 uA (``doc/sizing.rst``).

Cascoded feed of the PMOS bias diode
------------------------------------

IBIAS enters the block through a diode-connected NMOS cascode (XIC, 4 / 1 um) stacked on the
NMOS bias diode, whose gate is now the net ``ib``. The NMOS output that feeds the PMOS bias
diode (pb) reaches it through a second cascode (XNC, 8 / 1 um) whose gate is on IBIAS. The
fold sinks, whose gates were on IBIAS, are on ``ib``. This is a change of the plan's bias
network, which has a plain NMOS mirror under the PMOS bias diode.

Before the change that NMOS output had its drain on pb, VDD less a PMOS VSG, so its drain sat
0.5 to 0.6 V above the NMOS diode's and rose with VDD. The NMOS Early voltage of this kit is
small, so every PMOS bias current ran 21 to 49 % over its 1 uA unit at the points of the table
below and grew with VDD, and the tail's
growth lowers the floating current, which raises the output stage's standing current (finding
R28 of the next-release plan). Together they put the quiescent current at ff, cap bcs, 125 C
and 1.32 V at 148.5 uA nominal, and mismatch took it past 150 uA (finding R24). The cascode
holds the NMOS output's drain near the diode's and off VDD. Its gate is IBIAS itself, so the
bias network still starts from IBIAS alone and has no state without current. XIC is narrower
than XNC, so the output's drain sits a few tens of mV above the diode's and keeps its own
headroom at ff, 125 C.

``rapt opcheck --state rest --out FILE`` at three supplies gives these figures before the change
(the design of 2026-12-26 before this repair) and after it (2026-12-26). The unit current is the
PMOS bias diode's, and the pin voltage is the sum of the two diodes' VDS.

.. list-table::
   :header-rows: 1

   * - Point
     - PMOS bias unit, before / after
     - Output stage current, before / after
     - IBIAS pin, before / after
   * - ss, -40 C, 1.08 V
     - 1.21 / 1.19 uA
     - 16.9 / 20.3 uA
     - 0.32 / 0.73 V
   * - tt, 27 C, 1.2 V
     - 1.35 / 1.30 uA
     - 37.1 / 38.1 uA
     - 0.24 / 0.57 V
   * - ff, 125 C, 1.2 V
     - 1.45 / 1.37 uA
     - 53.0 / 51.3 uA
     - 0.13 / 0.36 V
   * - ff, 125 C, 1.32 V
     - 1.49 / 1.38 uA
     - 60.4 / 56.1 uA
     - 0.13 / 0.36 V

The unit was 1.0 uA by design before the change and is 1.25 uA after it. The PMOS bias currents
now move by 0.7 % from 1.2 to 1.32 V at ff, 125 C, against 3.3 % before, and the output stage's
rise over the same step falls from 7.4 to 4.8 uA. The cost is the IBIAS pin, which sits up to
0.73 V above VSS (ss, -40 C), so the source that feeds IBIAS from VDD must work with 0.35 V
across it at 1.08 V. The two cascodes add 101 um2 of cells to the bias column.

The first sizing with the cascodes kept 22 tail units. It held every row on the schematic but
``psrr_10k_1v08_loaded``, but
``rapt opcheck --load-ua 50`` (2026-12-26) put the floating class-AB PMOS at 42.9 mV of headroom at
ss, -40 C while sinking, under the 50 mV design target, because the larger tail at the slow
corners leaves less floating current and more standing current in the output stage. With 21 tail
units the floating PMOS keeps 47.6 mV, and with 20 units 52.1 mV, but then the output-side fold
cascode falls to 49.9 mV at ff, 125 C while sourcing 50 uA and GBW to 11.2 MHz at ss, 125 C. The
design keeps 21 units and moves node b with the output NMOS (5.86 / 0.18 um, from 5.58) and the
NMOS class-AB stack (lower device 8.85 / 0.18 um, from 8.43, upper 1.6 / 0.7 um, from 1.7), which
lowers b while OUT sinks and raises it while OUT sources. Its least margins at 50 uA are 51.0 mV
(fold sink at ff, 125 C, sourcing) and 51.7 mV (floating PMOS at ss, -40 C, sinking). These sizes
were chosen with exploratory runs of a scratch script that is not part of the project, and every
figure of the chosen design is from the committed benches and commands (``doc/sizing.rst``).

Supply rejection at 1.08 V while OUT sinks
------------------------------------------

``psrr_10k_1v08_loaded`` asks for 50 dB at 10 kHz with VDD at 1.08 V and a DC load of 50 or
100 uA either way. After the bias repair it misses at three points, all at ss with cap wcs while
OUT sinks: 45.21 dB at -40 C with 100 uA, 48.58 dB at 27 C with 100 uA and 48.68 dB at -40 C with
50 uA, on the schematic and on the extracted block alike (``signoff run`` and ``signoff sim
--schematic`` of 2026-12-26). Before the repair it missed at six points, 43.90 dB at worst, and at
fs, 125 C in the crossings study.

The mechanism is finding R25. At 1.08 V the supply must hold the output PMOS's VSG at its least
current, the floating PMOS's VDS and the output NMOS's VGS while it sinks the load. At ss,
-40 C with 100 uA sunk that leaves the floating PMOS 43 mV against a knee of 120 mV (``rapt
opcheck --vdd 1.08 --load-ua 100``), so it ties node a to node b, and a no longer follows VDD.
The top mirror's output device then sees the ripple across its VSD and feeds the difference into
a, which the loop can only cancel through the input pair, so the output error is that current
over gm1. The tail source, 27 mV into its knee at 1.08 V, adds its own share. Exploratory AC runs
of the follower before the repair, made with a scratch script that is not part of the project,
put an ideal output device in place of the top mirror's output (59.1 dB instead of 44.0 dB) or an
ideal source in place of the tail (50.1 dB), so the top mirror's share is the larger.

Keeping the floating PMOS out of triode there needs node b below about 0.50 V at ss, -40 C and
1.08 V with 100 uA sunk, and the fold sink and its cascode need b above about 0.33 V at ff,
125 C while OUT sources 50 uA (their knees of 135 and 90 mV, each with 50 mV over it). Across
those two states the output NMOS's VGS spans about 0.39 V, 0.61 V at 105 uA against 0.22 V at
5 uA, and the span stays between 0.37 and 0.39 V for every channel length from 0.18 to 1 um at
the same W/L (exploratory operating points of single devices), against a window of 0.17 V. No
size of the output NMOS gives both, so with the fold cascode on node b the floating PMOS can't be
kept saturated at that point. The other way, a smaller error over gm1, is held by stability: the
error current scales with the cascode current over the top mirror's Early voltage, and the
cascode current against gm1 is what sets the gain margin of the cascoded Miller loop.

Three attempts, each one change on the repaired design, were run with ``signoff sim
signoff/opamp_ab.toml loop psrr --schematic`` and ``rapt opcheck --load-ua 50`` on a copy
(2026-12-26):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst ``psrr_10k_1v08_loaded``
     - What else it costs
   * - Output NMOS and the NMOS class-AB stack's lower device twice as wide (11.72 / 0.18 um
       in 4 fingers, 17.7 / 0.18 um in 6), which lowers b while OUT sinks
     - 48.61 dB (ss, -40 C, 100 uA sunk)
     - The output-side fold cascode keeps 20.6 mV at ff, 125 C while sourcing 50 uA, and the
       diode-side cascode and both sinks fall under 50 mV there too, because the stack also
       sets vgn, the shield's gate
   * - The input pair twice as wide (35.2 / 0.5 um in 8 fingers), which raises gm1
     - 51.09 dB, met
     - ``gain_margin`` 5.86 dB and ``gain_margin_supply`` 5.71 dB with 50 uA sourced at ss,
       -40 C, ``gain_margin_swing`` 5.16 dB and ``phase_margin_swing`` 53.9 deg with OUT at
       0.15 V, all on the schematic, before extraction takes 0.7 to 0.8 dB more
   * - The top mirror at 10 / 3 um a unit, which lowers its output conductance
     - 46.95 dB
     - GBW 9.99 MHz at ss, 125 C, under the locked 10 MHz, from the mirror's pole at x, and
       the top mirror keeps 35.6 mV at ff, 125 C while sinking

The second attempt meets the row only by trading the gain margin that the stability rows hold.
Holding that margin with the wider pair needs a larger cascode current or more compensation,
and each costs the slew rate or the quiescent current that the bias repair won back. The row
stays out of reach of this topology and is listed in ``signoff/pending`` with its best figure,
45.21 dB. The ways out are structural: a level shift between the fold cascode and the output
NMOS's gate, so that node b and the fold no longer share one voltage, or a cascode on the top
mirror's output where a leaves it room, which finding R30 of the next-release plan rules out at
ff, 125 C.

Loop gain at the non-dominant pair
----------------------------------

``two_stage`` reports the loop gain at f0 as ``(gm1 / gmc) CL / (CL + Cc) |1 + j f0 / fz|``,
where fz = gmc / (2 pi Cc) is the left-half-plane zero of cascoded Miller compensation. The
plan's estimate leaves out the zero factor and reads low whenever the pair is clearly complex
(46 % low at a damping of 0.4 on the linear model).

Sweep corners
-------------

``signoff/primitives.toml`` has the same three corners as the locked specification (tt; ss
with cap wcs; ff with cap bcs), and every row is run at -40, 27 and 125 C, so each primitive is
characterised at the same nine points as the op-amp.

Fingers inside the model's range
--------------------------------

The kit's lv MOS model card states W from 0.15 to 10 um and L from 0.13 to 10 um as its valid
range, and every primitive now refuses a finger or a channel outside it. Past 10 um the
model's current per um drifts: at tt, 27 C with VSG and VSD at 0.6 V, a PMOS of L = 1 um gives
2.56 uA/um at 10 um, 2.48 uA/um at 16 um and 0.49 uA/um at 40 um, and an NMOS gives more per
um as it widens. The first sizing used single PMOS devices of 40 um in the PMOS bias mirror and
of 16 um in the top mirror, and 16 um fingers in the NMOS bias mirror and the sinks, so its
figures came partly from outside the fitted range. Each of these is now more units of a mirror
or more fingers, at most 8.6 um each.

Shield cascode on the diode side
--------------------------------

A second NMOS cascode (``Cascode``, 10.8 / 0.5 um in 3 fingers) sits between the top mirror's
diode (x) and the diode-side fold cascode, so that x, which follows VDD, reaches f1 only through
two cascodes (``doc/sizing.rst``). The output side has none, because node B has no headroom for
it at ff, 125 C, and the output side does not follow VDD. The shield's gate is on vgn, the top
of the NMOS class-AB stack, because a gate that hangs from VDD would move f1 with VDD again.
The plan names no primitive for a single common-gate device, so ``Cascode`` was added. It is
drawn and signed off in the primitive sweep like the others.

The shield is kept, because it is what holds the supply-rejection row. With the shield removed
and x joined to the diode-side cascode's drain, the ``psrr`` bench gives 48.2 dB at worst at the
nine points (ss, 125 C) against 59.9 dB with it, and 45.6 dB against 53.1 dB at 1.08 V
(``signoff sim`` of the ``psrr`` bench on the schematic and on a copy without XSH,
2026-12-25). On the sizes before the output-stage repair the same bypass gave 46.3 dB against
57.5 dB, from an AC run of the same follower at 10 kHz in a scratch script. A review had found
only 1.1 dB for a bypass drawn as drain on source, which these runs don't reproduce. The shield
costs 51 um2 and its own VDS, which is tightest at 1.08 V (``doc/sizing.rst``).

Short output NMOS
-----------------

The plan keeps NMOS devices in the signal path long (1 um or more) or cascoded. The output NMOS
is 5.86 / 0.18 um. The low swing at 125 C needs a low saturation voltage at 60 to 75 uA, so
the device must be wide for its length, and at 0.5 um such a device puts node B at rest too low
for the output-side fold cascode at ff, 125 C. The higher threshold of the 0.18 um channel keeps
B up. The NMOS class-AB stack's lower device has the same length (8.85 / 0.18 um), so the
class-AB loop tracks the output NMOS over process and temperature. The short channel costs
second-stage gain, which the longer top mirror (8.6 / 1.5 um units) makes up in the first stage
(``doc/sizing.rst``).

Second Miller array on the output PMOS gate
-------------------------------------------

The block has two Miller arrays. The cascoded array (XCC, 20 units of 7.7 by 7.7 um, 1.80 pF
typical) runs from OUT to the output-side fold node f2, as before. A direct array (XCA, one
15.5 by 15.5 um unit without dummies, 0.36 pF typical) runs from OUT to node a, the gate of the
output PMOS. This is a change of the plan's compensation, which has one cascoded array.

While OUT sources, the output PMOS carries the load and its gm grows several times, and the
floating class-AB PMOS turns off (6.2 uA at rest, 2.4 uA with 50 uA sourced at ss, -40 C on
the earlier sizes). Node a is then driven only through the drain of the floating NMOS, so it
becomes a high-impedance node of its own inside the cascoded Miller loop, with the poles at b
and f2 beyond it. The loop's non-dominant pair loses its damping. With 100 uA sourced at ss,
-40 C the loop gain rose from -5.95 dB at 50 MHz to a peak of -4.6 dB near 71 MHz (an AC run of
the ``loop`` bench's follower), and the gain margin was 3.85 dB. The direct array closes a local
loop around the output PMOS alone, so a follows OUT above a few MHz and the PMOS's gm no longer
adds to the gain of the cascoded loop. Its right-half-plane zero lies at the output PMOS's gm
over the array, 335 MHz at rest at tt, 27 C (0.76 mS over 0.36 pF) and 280 MHz at ss, -40 C
with cap wcs, from ``.op`` runs of the follower. It moves down while OUT sinks, where the gain
margin is largest.

The array's charge adds to the slewing capacitance, and it lowers GBW, so the cascoded array,
the input pair and the tail were sized with it (below). It also costs supply rejection at
1 MHz. There the array holds a to OUT instead of letting it follow VDD, so the output PMOS's
VSG takes part of the ripple, and psrr_1m falls from 47.9 to 35.2 dB at worst (ss, 125 C),
against the stretch row's 20 dB. The 10 kHz figure, where the loop gain is high, is not
affected. Exploratory runs on the earlier sizes, made with a scratch script that is not part of
the project, gave the trade: a direct array of 10 by 10 um alone raised the least gain margin
with 100 uA sourced from 3.85 to 7.82 dB at the nine points, and lowered the least GBW at rest
from 12.84 to 11.44 MHz. A review had found
that a larger cascoded array alone (20 units of 8 um) takes that gain margin down to 2.92 dB at
ss, -40 C, and ideal capacitors from b to OUT (100 fF) or from a to b (200 fF) moved it by less
than 0.4 dB with the routing estimate. The array's value is not matched to XCC, so it has no
dummy ring.

Input pair at 0.5 um
--------------------

The input pair is 17.6 / 0.5 um a side in 4 fingers, half its former length. At 13.3 uA a side
its VSG is lower, so the tail source keeps more headroom with the inputs at 0.5 V, and it adds
gm, which GBW needed after the direct Miller array. At ss, -40 C and 1.08 V the tail source was
38.7 mV into triode on the earlier sizes and psrr_10k read 45.3 dB (``doc/crossings.rst``).

Before the bias repair the tail was 20 devices of the PMOS bias mirror. The slew rate follows
the tail current over the sum of both arrays while GBW follows gm, and at ss, -40 C, cap wcs and
1.08 V the rising step slewed at 7.82 V/us on the schematic and 7.66 V/us extracted, under the
8 V/us row (``slew_1v08``). There the step's top (0.65 V in) lies near the end of the input
range, the tail source runs into triode as the tail node climbs, and the tail current falls
during the edge. The bias repair holds the PMOS bias currents at their unit over corners and
supply, where they had run lowest at ss, -40 C and 1.08 V, and the row is now met: 8.42 V/us on
the schematic and 8.33 V/us extracted there (``signoff run``, 2026-12-26). These attempts were
run before the repair, with the benches at the nine points and at that crossing, with and
without the estimate:

1. 22 tail devices: 8.39 and 8.19 V/us, but Iq rose to 144.5 uA at ff, 125 C, over the 142 uA
   design target, and 3 of 30 mismatch samples there drew more than 150 uA (154.2 uA at most,
   ``signoff sim signoff/opamp_ab.toml loop --schematic --corner ff --samples 30 --at temp=125
   --at iload_ua=0``). With 20 devices the same run gives 148.6 uA at most. The floating PMOS
   also fell to 43.6 mV of headroom at ss, -40 C while sinking 50 uA, under the 50 mV target.
2. Smaller arrays (XCC of 7.5 um units, or XCC of 7.6 um with XCA of 14 um): 8.14 and 7.90 V/us,
   or 8.20 and 7.95 V/us, with the phase margin at rest at 60.3 or 61.3 deg with the estimate.
3. A shorter pair (17.6 / 0.35 um, 12.4 / 0.35 um and 17.6 / 0.3 um): 7.76 to 7.92 V/us on the
   schematic, because the tail source still runs out of room.
4. Wider PMOS bias mirror units (10 / 1 and 10 / 0.8 um) at 20 tail devices: 7.57 and 7.53 V/us
   on the schematic.

A wider pair (32 / 0.5 um in 8 fingers) at 16 devices gave more headroom and more gain, but its
rising slew fell to 7.16 V/us at ss, -40 C and 1.2 V.

Floating class-AB PMOS and its stack
------------------------------------

While the output sinks, the floating PMOS carries the whole floating current and its VDS is
A - B. It is 22.88 / 0.6 um in 4 fingers, twice the width of the first repair, and the PMOS
class-AB stack's upper device is twice as wide as before (33 / 0.5 um in 6 fingers, with the
lower device at 9.6 / 0.6 um in 2 fingers). Widening the floating PMOS alone raises the
quiescent current, and the wider upper device takes most of it back. In the exploratory runs
the two together gained about 1.4 deg of phase margin at rest at ff, -40 C with the routing
estimate, through a slightly larger quiescent current in the output stage. On the output-stage
repair's sizes the output stage carried 37.1 uA at tt, 27 C, against 33.8 uA before, and it
carries 38.1 uA after the bias repair.

The first repair had widened the floating PMOS to lower its knee while sinking, and it keeps
51.7 mV at ss, -40 C with 50 uA sunk after the bias repair. With 100 uA sunk it is the device nearest its knee
(``doc/sizing.rst``). A longer floating PMOS or a wider output NMOS, which would lower B while
sinking, cost phase margin or the output-side fold cascode's headroom (the attempts are in
``doc/sizing.rst``).

How the sizes were found
------------------------

The sizes of the first repair came from a search over 30 sizes (widths, lengths, finger and
unit counts) whose cost was the shortfall against the design targets in ``doc/sizing.rst``, run
with the ``loop``, ``swing`` and an AC form of the ``psrr`` bench and ``rapt opcheck`` at the
nine points. The output-stage repair came from about 60 hand-chosen variants, each run with the
same benches, the ``load_step`` bench and ``rapt opcheck`` at the nine points, with and without
the routing estimate, and with the loop under 50 and 100 uA of load. The bias repair came from
a few dozen variants of a scratch script that ran AC and operating points of the follower at the
nine points and at 1.08 and 1.32 V, including supply splits and parts replaced by ideal elements
to find where the ripple and the quiescent current come from. These scripts were tools for one
sizing each and are not part of the project. Every figure in the docs comes from the
committed benches and commands, run on the sizes that ``rapt/blocks/opamp_ab.py`` holds, except
where a paragraph names an exploratory run.

Output drive rows
-----------------

The specification has no row for the output stage's current capability, and a design review
finding (R11) showed that no locked row can catch a halved output NMOS. ``signoff/opamp_ab.toml``
therefore holds two datasheet rows of the project. The ``drive`` bench holds OUT with a source
and steers the input pair fully with 0.2 V between the inputs around 0.5 V, so the output stage
gives all that it can at that voltage.

The rows first asked for 85 uA, 45 uA into 10 kOhm to 0.6 V and 40 uA to slew 5 pF at 8 V/us,
which the block passed eight times over, so the halved output NMOS still passed (R17). They now
state the peak drive, what the block delivers with its inputs overdriven and OUT 0.15 V from its
rail: at least 560 uA sunk and 1340 uA sourced. Each limit is the least figure of the nine points
at 1.2 and 1.08 V and of the crossings study at 1.08 V, rounded down to 10 uA, and the rows are
judged at 1.08 and 1.2 V. The least figures are at ss, 125 C and 1.08 V, the slow corner of the
logic libraries, which the study leaves out, so the rows take the nine points at 1.08 V as well.
No band is taken off beyond the rounding (R19): the rows say what the block gives, and a halved
output NMOS, which gives about half, fails the sink row.

These currents are not a rated load. The rated DC load is the 100 uA of the stability rows, and
``doc/sizing.rst`` gives the gain margin from 100 uA up to the source row's 1340 uA, where it
rises on the repaired design. Sign-off extracts capacitance only, so the rows' figures should not
move after extraction. The least figures lie 3.1 and 6.0 uA over the limits, and the rows have no
mismatch samples, so sign-off reads them on nominal devices only.

Rows of a cascode stack
-----------------------

The plan draws a cascode stack with the lower and upper devices sharing diffusion, one stack
per column. Every stack of the op-amp has lower and upper devices of different widths (the
fold's sinks have 8 um fingers and its cascodes 6.75 um fingers), and a shared diffusion would
need an active area that the PCell does not draw. The lower devices therefore form one row and
the upper devices a mirrored row above a shared gate band, and each middle node is joined by a
Metal1 column at the left. The fingers of each device share their diffusion through the
PCell's ``ng`` instead.

Where a cell holds several stacks and each lower device has an even number of fingers, the
lower devices share one diffusion. Their common source takes every other strip, and the drain
strips, each serving two fingers, go to the stacks forwards and then backwards (M1 M2 M2 M1 for
two stacks). The op-amp's fold sinks, which carry the matched currents of f1 and f2, are drawn
this way, 20 fingers in one diffusion with five drain strips each. The upper devices of
different stacks share no terminal but their gate, so they stand side by side, and a gradient
along that row reaches the cascodes only, where it moves the offset far less.

Separate rings inside one cell
------------------------------

A push-pull pair holds an NMOS and a PMOS, and a split-well stack holds an N-well for each
upper device besides the well of the lower devices, so neither fits one ring. Each group of
devices is drawn in a ring of its own and the groups are stacked with 2.6 um between rings.
Nets that two groups share (GU and each middle node of a split-well stack) are joined in a
channel of Metal1 columns left of the rings. Every ring has its own port, so the block decides
which net each well and substrate ring goes to.

No dummies beside fingered devices
----------------------------------

The mirrors and pairs keep a dummy at each end of every row, because their units are matched
against one another. A stack, a cascode and a push-pull pair are devices of several fingers in
one diffusion, whose end fingers are the only ones with a different neighbour, so no dummies
are drawn beside them.

Hand model of the lv devices
----------------------------

The push-pull gain is held to a hand figure from the project's own device equations, so that
the comparison does not reuse the pair's operating point. gm follows the EKV form gm/ID =
2 / (n UT (1 + sqrt(1 + 4 IC))), with n and K' fitted on 10 / 1 um single-finger devices at
tt, 27 C. The gds is ID / VA, where VA comes from a table over channel length (0.13 to 4 um) and
inversion coefficient (0.03 to 10), measured on 10 um wide single-finger devices at VDS 0.6 V
and interpolated in log L and log IC. A point outside the table is refused.

The first law took VA in proportion to L from the 10 / 1 um devices. It read 41 to 74 % low on
four of the five pairs of the sweep (73.5 % on the op-amp's output stage), because the NMOS
Early voltage of this kit hardly grows with L (4.04 V/um at 0.25 um, 1.66 at 1 um and 0.77 at
4 um), and the PMOS Early voltage at 1 um falls from 50 V to 13 V across the inversion
coefficients. Exploratory runs made while the law was chosen, on reference devices off the
table's rows and columns (L = 0.3, 0.6 and 1.4 um, IC = 0.5 and 2), gave an RMS error in VA of
60 % (NMOS) and 48 % (PMOS) for the first law, 25 % and 35 % for a table in L alone, and 1.4 %
and 1.9 % for the table in L and IC. Those scripts are not part of the project, so which points
they fitted can't be read back. The committed ``python3 -m rapt.analysis.fit_devices`` prints
the table against the same points on every run, where the worst errors are +2.8 % (NMOS) and
+3.4 % (PMOS) (run on 2026-12-26). There these points are in neither its n and K' fit nor its
table.

Block ring, rails and plate connections
---------------------------------------

The plan builds the op-amp only from the primitives and draws only the routing between them.
Three parts of the layout go beyond that, and ``doc/layout.rst`` describes them.

The block's own substrate ring is drawn in its top cell by the guard-ring primitive's drawing
code, not placed as a ``GuardRing`` cell, because its size follows from the floorplan, and a
ring of every block size can't be a cell of the signed-off sweep. It is the ring that a block
sharing a die with logic needs against substrate noise, and the ring check of blocks holds it
(``doc/checks.rst``).

The supply rails are on Metal4 and Metal5 together, above the primitives, which wire only on
Metal1 and Metal2. Metal5 is also the capacitor arrays' bottom plate, so the rails stop short of
the capacitor column.

The cascoded Miller array has a ring of dummy units around its active units, whose top plates
it joins on TopMetal1, so its top plate can't leave the array on TopMetal1. The block lifts it
to TopMetal2 over the dummy ring and brings it down beside the array. This adds 29.7 fF from f2
to OUT in parallel with the array, which the extracted figures include.
