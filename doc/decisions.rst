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

Every bias branch is meant to carry one 5 uA unit, the PMOS bias diode included, and the tail
is four units. The plan's budget had 10 uA in the bias branches. The NMOS output that feeds the
PMOS bias diode sits at a higher drain voltage than the IBIAS diode, so the PMOS bias currents
run about 35 % high (6.8 uA in the PMOS bias diode at tt, 27 C, ``doc/sizing.rst``). At tt,
27 C the op-amp draws 112.0 uA (IBIAS included) against the plan's 125 uA.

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

Short output NMOS
-----------------

The plan keeps NMOS devices in the signal path long (1 um or more) or cascoded. The output NMOS
is 5.58 / 0.18 um. The low swing at 125 C needs a low saturation voltage at 60 to 75 uA, so
the device must be wide for its length, and at 0.5 um such a device puts node B at rest too low
for the output-side fold cascode at ff, 125 C. The higher threshold of the 0.18 um channel keeps
B up. The NMOS class-AB stack's lower device has the same length (8.43 / 0.18 um), so the
class-AB loop tracks the output NMOS over process and temperature. The short channel costs
second-stage gain, which the longer top mirror (8.6 / 1.5 um units) makes up in the first stage
(``doc/sizing.rst``).

Floating class-AB PMOS and its stack
------------------------------------

While the output sinks, the floating PMOS carries the whole floating current and its VDS is
A - B. It is now 11.44 / 0.6 um, wider than before, so its knee at ss, -40 C is 0.125 V instead
of 0.150 V (VDS 0.183 V against 0.191 V before, from ``rapt opcheck --corner ss --temp -40
--state sink`` on both sizings). The PMOS class-AB stack is wider too (9.6 / 0.6 and 16.5 / 0.5 um), which keeps the
quiescent current where the wider floating PMOS alone would raise it. Together they bring the
floating PMOS from 41.2 mV to 58.4 mV of headroom at ss, -40 C while sinking.

How the sizes were found
------------------------

The sizes of this repair came from a search over 30 sizes (widths, lengths, finger and unit
counts) whose cost was the shortfall against the design targets in ``doc/sizing.rst``, run
with the ``loop``, ``swing`` and an AC form of the ``psrr`` bench and ``rapt opcheck`` at the
nine points. The search script was a tool for this one sizing and is not part of the project.
Every figure in the docs comes from the committed benches and commands, run on the sizes that
``rapt/blocks/opamp_ab.py`` holds.

Output drive rows
-----------------

The specification has no row for the output stage's current capability, and a design review
finding (R11) showed that no locked row can catch a halved output NMOS. ``signoff/opamp_ab.toml``
therefore holds two datasheet rows of the project, judged like the locked rows at the nine
points: OUT must sink at least 85 uA at 0.15 V and source at least 85 uA at VDD - 0.15 V, which is 1.05 V (45 uA into
10 kOhm to 0.6 V and 40 uA to slew 5 pF at 8 V/us). The ``drive`` bench holds OUT with a source
and steers the input pair fully with 0.2 V between the inputs around 0.5 V, so the output stage
gives all that it can at that voltage.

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
coefficients. Exploratory runs made while the law was chosen, on reference devices held out of
every fit (L = 0.3, 0.6 and 1.4 um, IC = 0.5 and 2), gave an RMS error in VA of 60 % (NMOS)
and 48 % (PMOS) for the first law, 25 % and 35 % for a table in L alone, and 1.4 % and 1.9 %
for the table in L and IC. Those scripts are not part of the project. The committed
``python3 -m rapt.analysis.fit_devices`` prints the table against the same held-out points on
every run, where the worst errors are +2.8 % (NMOS) and +3.4 % (PMOS).
