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
(1.2 by 0.7 um) sets the split of node B's headroom between sink and cascode. It was chosen by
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
run about 25 % high (``doc/sizing.rst``). At tt, 27 C the op-amp draws 119.6 uA (IBIAS
included) against the plan's 125 uA.

Loop gain at the non-dominant pair
----------------------------------

``two_stage`` reports the loop gain at f0 as (gm1 / gmc) CL / (CL + Cc) |1 + j f0 / fz|,
where fz = gmc / (2 pi Cc) is the left-half-plane zero of cascoded Miller compensation. The
plan's estimate leaves out the zero factor and reads low whenever the pair is clearly complex
(46 % low at a damping of 0.4 on the linear model).

Sweep corners
-------------

``signoff/primitives.toml`` has the same three corners as the locked specification (tt; ss
with cap wcs; ff with cap bcs), and every row is run at -40, 27 and 125 C, so each primitive is
characterised at the same nine points as the op-amp.
