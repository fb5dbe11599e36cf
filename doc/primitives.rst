Primitives
==========

Every primitive is a frozen dataclass whose fields are its design parameters. Its ``name``
follows from the fields, and three writers give its views: ``subckt()`` returns a SPICE
subcircuit of ``sg13_lv_nmos`` or ``sg13_lv_pmos`` instances, ``draw(layout)`` draws a
``klayout.db`` cell with the kit's SG13_dev PCells, and ``lef()`` returns a LEF macro. Sizes
are in um. A primitive that can't be built raises ``PrimitiveError`` naming the field and the
value when it is constructed, so no file is written for it.

.. code-block:: python

   from rapt.primitives.current_mirror import CurrentMirror

   mirror = CurrentMirror("n", w=2.0, l=1.0, ratios=(1, 4))
   print(mirror.name)       # mirror_n_l1p0_w2p0_r1x4
   print(mirror.subckt())

Run ``python3 -m rapt.cli build`` to write the views of the whole sweep (``rapt/sweep.py``)
into ``build/``, or name cells of the sweep to build only those.

Every finger must lie inside the range that the kit's lv MOS model card states as valid, W from
0.15 to 10 um and L from 0.13 to 10 um. Past 10 um the model's current per um of width drifts
(an ngspice run at tt, 27 C gave a PMOS of L = 1 um 2.56 uA/um at 10 um and 0.49 uA/um at
40 um, with VSG and VSD at 0.6 V), so a primitive refuses a wider finger. Draw a wide device as
fingers or as more units of a mirror.

Current mirror
--------------

``CurrentMirror(device, w, l, ratios, dummies=1)`` places unit devices of width ``w`` and
length ``l`` in one row. ``ratios[0]`` units form the diode and each further entry is an
output of that many units. The units of each group are spread evenly along the row, and
``dummies`` units with gate, source and drain on S stand at each end.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - IN
     - Diode: gate of every unit and drain of the diode units
   * - OUT1 ... OUTn
     - Drains of the output groups, in the order of ``ratios``
   * - S
     - Sources, and every terminal of the dummies
   * - B
     - Bulk: the substrate ring of an NMOS mirror, or the N-well and its ring of a PMOS mirror

Differential pair
-----------------

``DiffPair(device, w, l, fingers, dummies=1)`` gives each side ``fingers`` single-finger
devices of width ``w / fingers``. The fingers are split over two rows in ABBA and BAAB order,
so both sides share one centroid, and each row has ``dummies`` units at each end. ``fingers``
must be even.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - G1, G2
     - Gates of side A and side B
   * - D1, D2
     - Drains of side A and side B
   * - S
     - Common source, and every terminal of the dummies
   * - B
     - Bulk. A PMOS pair sits in its own N-well, which you can tie to S at the block level

Guard ring
----------

``GuardRing(kind, inner_width, inner_height, width=0.36, pitch=0.36)`` draws a closed Activ
ring with contacts at ``pitch`` and Metal1 along its whole length. A ``substrate`` ring is
covered by pSD, and an ``nwell`` ring sits in an N-well that also covers the inner box. Its
only port is B, on the ring's Metal1.

The width must be at least 0.3 um, a contact and its Activ enclosure. The inner box is the
ring's hole, and the kit's rules set its least size. Every hole must be 0.21 um across
(Act.b) and enclose 0.15 um2 (Act.e). The pSD of a substrate ring stops 0.1 um inside the
inner box, so that hole must also be 0.31 um across (pSD.b) and enclose 0.25 um2 (pSD.l)
after the 0.1 um is taken off each side. A ring that breaks one of these raises an error that
names the rule. The sweep holds the smallest legal rings (``ring_sub_w0p51_h1p01`` and
``ring_nw_w0p39_h0p39``), so the kit's DRC in sign-off judges the limits on every run.

Cascode stack
-------------

``CascodeStack(device, lower, upper, count=1, split_well=False)`` places ``count`` stacks of
a lower and an upper device, each a ``Device(w, l, fingers)``. The lower devices share their
gate (GL) and their sources (S), the upper devices share their gate (GU), and each stack has
its own middle node and drain. The lower devices form the first row and the upper devices the
second, which is mirrored above the shared gate band, all in one guard ring of the device's
kind. Where a cell holds several stacks and each lower device has an even number of fingers,
the lower devices share one diffusion, and their drain strips go to the stacks in ABBA order.
The centroids of the op-amp's two fold sinks then lie 0.2 of a drain-strip pitch apart.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - D1 ... Dk
     - Drain of each stack's upper device
   * - M1 ... Mk
     - Middle node of each stack: the lower drain and the upper source
   * - GU, GL
     - Gates of the upper and of the lower devices
   * - S
     - Sources of the lower devices
   * - B
     - Bulk: the substrate ring of an NMOS stack, or the N-well and its ring of a PMOS stack
   * - BU1 ... BUk
     - With ``split_well``, the N-well of each upper PMOS device and its own ring

``split_well`` is for PMOS stacks only. It puts each upper device in an N-well and ring of its
own above the ring of the lower devices, so that you can tie that well to the device's source
and remove its body effect. GU and the middle nodes then run between the rings through a
channel of Metal1 columns on the left (see Layout).

Cascode
-------

``Cascode(device, unit)`` is one common-gate device of ``unit.fingers`` fingers in one guard
ring, with the ports D, G, S and B. The op-amp stacks it on the diode-side fold cascode to keep
the top mirror's diode, which follows VDD, off the fold node, and uses two more in its bias
network, a diode-connected one on IBIAS and one on the feed of the PMOS bias diode
(``doc/decisions.rst``).

Push-pull pair
--------------

``PushPullPair(nmos, pmos)`` is one NMOS and one PMOS device with every terminal a port. The
NMOS sits in a substrate ring tied to BN, and the PMOS above it in an N-well ring tied to BP,
so the same cell serves as the output stage (DN and DP on OUT) and as the floating class-AB
pair (the PMOS well on node A).

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - DN, GN, SN
     - Drain, gate and source of the NMOS
   * - BN
     - The NMOS substrate ring
   * - DP, GP, SP
     - Drain, gate and source of the PMOS
   * - BP
     - The PMOS N-well and its ring

Capacitor array
---------------

``CapArray(w, l, rows, cols, dummy_ring=True)`` places ``rows`` by ``cols`` equal ``cmim``
units of ``w`` by ``l`` um between PLUS and MINUS. PLUS is the top plate, on TopMetal1, and
comes first in the subcircuit, as LVS expects of a MIM. MINUS is the bottom plate, on Metal5.
With ``dummy_ring`` a ring of dummy units of the same size surrounds the array, each with both
plates on MINUS, so every active unit sees the same neighbours.

The top plates of neighbouring active units are bridged on TopMetal1 centre to centre, which
makes the wiring symmetric about both axes of the array, and the bottom plates are joined on
Metal5 in the gaps between units. Each dummy's top plate runs out past its MIM and down to
Metal5 through one TopVia1. The units stand 3 um apart, wider than the rules ask, because the
fringe of each top plate onto the bottom plates beside it counts as PLUS-to-MINUS capacitance.
On trial drawings of the 2 by 2 array of 4 um units, run through ``signoff`` with the
``cap_array`` bench on 2026-12-25, the wiring was 4.9 % of the capacitance at the rules' least
gap and 4.1 % at 3 um. PLUS is labelled on the top plate of the unit nearest the middle and
MINUS on the Metal5 along the bottom edge.

A unit side must be at least 1.14 um (the PCell's least size and MIM.a), and one MIM must
cover 1.3 to 5625 um2 (MIM.f and MIM.g). The array holds no transistor and has no guard ring.

Layout
------

Each unit of a mirror or pair is one PCell finger. A device of a stack, a cascode or a
push-pull pair is one PCell with ``ng`` set to its finger count, so neighbouring fingers share
a source or a drain diffusion, and the strips alternate source and drain from the left. The
22 fingers of the op-amp's output PMOS (88 / 0.4 um) take 17.46 um of diffusion this way,
against 36.36 um as 22 separate units with the 0.6 um unit gap, which saves 52 % of the row.

Source and drain stubs run on Metal1 from the diffusion to horizontal Metal2 tracks on the
side away from the gate, and every gate finger is contacted on a poly head and run on Metal1
to a track on the other side. Every net has one track in each band that uses it, and a net
with tracks in several bands is joined by a Metal1 column at the left. The second row of a pair
is mirrored and shifted by half a unit pitch, so the gate stubs of both rows share the gate
band without meeting. In a stack the two rows differ in size, so the lower row's gate track is
placed below the upper row's, and the drawing refuses two rows of different sizes whose gate
nets could meet. The first track of every port runs out over the guard ring to the left edge,
where the port is labelled on Metal2. B is labelled on the ring's Metal1 at the lower left
corner.

Where a cell needs more than one ring (a push-pull pair, a stack with ``split_well``), each
group of devices is drawn with its own ring, and the groups are stacked upwards 2.6 um apart,
which leaves more than the 1.8 um that N-wells on different nets need between them. Nets that
two groups share run out to a channel of Metal1 columns left of the rings, and every port is
labelled on Metal2 at the left edge of the channel. Each ring is labelled with its own port
on its Metal1.

Every transistor primitive sits inside a guard ring of the right kind, and
``python3 -m rapt.cli check-rings build/gds`` checks each drawn ring. It fails where a ring
is not closed, is of neither kind, lacks Metal1 along part of its length, or goes more than
1 um without a contact, and where an NMOS gate lies outside every substrate ring or a PMOS
gate outside every N-well ring. A cell with no Activ and no GatPoly, such as a capacitor
array, has no transistor and no ring, so the check prints that there is nothing to judge and
passes it.  The project's LU.b and wide-metal checks run on the same cells (``doc/checks.rst``).
With ``--block`` the command judges a laid-out block instead, which must also draw one
substrate ring around all of its cells (see ``doc/checks.rst``).

Characterisation
----------------

``signoff/primitives.toml`` judges the sweep after extraction at tt, ss (cap wcs) and ff
(cap bcs), each at -40, 27 and 125 C. Besides the sizes chosen to span each primitive, the
sweep holds every primitive of ``opamp_ab`` at its own sizes, so the block places only cells
that passed DRC, LVS, extraction and LEF on their own. Its run ends in ``SIGNOFF OPEN``,
because the lvs check refuses the lone rings (see below). The figures below are from
``signoff run signoff/primitives.toml`` run on 2026-12-26
(``build/signoff/primitives/spec/table.md``).

.. list-table::
   :header-rows: 1

   * - Row
     - Bench
     - Limit
     - Worst over the sweep
   * - ``mirror_ratio``: output current against the ratio times the unit current, with the
       output held at the diode's voltage
     - ``benches/mirror.sp``, 5 uA per diode unit
     - -1 % to 1 %
     - -0.003 % (ff, 125 C)
   * - ``pair_gm``: transconductance of each side over its drain current
     - ``benches/pair.sp``, 10 uA a side
     - at least 5 /V
     - 5.77 /V (ss, 125 C, on ``pair_n_l2p0_w2p0_f2_d2``)
   * - ``stack_rout``: output resistance at the drain of stack 1
     - ``benches/cascode.sp``, 5 to 23.6 uA
     - at least 1.2 MOhm
     - 1.52 MOhm (ss, 125 C, on the op-amp's fold)
   * - ``cascode_rout``: output resistance of a single cascode over a bench source resistor
     - ``benches/cascode.sp``, 5 to 10.4 uA, 30 or 60 kOhm
     - at least 0.6 MOhm
     - 0.72 MOhm (ss, 125 C, on the op-amp's shield)
   * - ``push_pull_gain``: gain of the inverting stage, both devices at one drain current
     - ``benches/push_pull.sp``, 2 to 50 uA
     - at least 15 V/V
     - 16.7 V/V (tt, 125 C, on ``pushpull_nw2p0l0p13_pw6p0l0p13f2``)
   * - ``cap_typ``: capacitance over the hand figure, at tt (cap typical) only
     - ``benches/cap_array.sp``
     - 0.95 to 1.05
     - 1.042 (``caparray_w4p0_l4p0_2x2``, whose wiring is the largest part)
   * - ``cap_band``: capacitance over the same hand figure at every corner
     - ``benches/cap_array.sp``
     - 0.855 to 1.155
     - 0.903 (ff) and 1.139 (ss)
   * - ``ring_area``: footprint of ``ring_sub_w20p0_h8p0``
     - bounding box
     - at most 200 um2
     - 186.6 um2

The mirror row checks the drawn ratio and not the output conductance, because each output is
held at its diode's voltage. The lone guard rings have no bench, because they hold no device,
and the lvs check refuses them (see ``signoff/pending``).

The cascode bench holds each drain at 0.8 V from its rail at the chosen current, with a servo
on the lower gate that is opened at AC by 1 GOhm and 1 F, and drives 1 A of AC into the drain.
The fold's middle nodes each take 13.2 uA more from a bench source, close to the 13.3 uA that
the input pair gives them in the op-amp at tt, 27 C. The deck stops with an error when a servo
misses its drain voltage by more than 20 mV. The hand figure ``ro_u + ro_l + (gm_u + gmb_u) ro_u ro_l`` from the schematic's
operating point (``rapt/analysis/cascode.py``, without gmb where the upper device's well is on
its source) agrees with the extracted fold within 0.1 % at tt, 27 C
(``tests/test_cascode_bench.py``).

The push-pull bench sets each device's drain current with a servo on its gate and holds the
output at mid-supply through 1 GH, so at 1 kHz the stage is open and both gates carry the same
AC. A pair whose currents or output miss their set values prints a gain of 0, which fails the
row. The hand gain ``(gm_n + gm_p) / (gds_n + gds_p)`` takes gm from gm/ID at the inversion
level and gds from an Early voltage (``rapt/analysis/devices.py``), so it never uses the pair's
own operating point. After extraction at tt, 27 C it is 42.0 V/V against 37.3 V/V on the
op-amp's output stage (+12.7 %, ``python3 -m pytest -s tests/test_push_pull.py``, 2026-12-26)
and 57.7 against 55.9 V/V on
``pushpull_nw4p0l1p0f2_pw12p0l1p0f3`` (+3.1 %), both within the 20 % of
``tests/test_push_pull.py``. On the schematic the five pairs lie between +1.8 % and +17.4 %,
the largest on the 0.13 um pair, where gm from the 1 um fit reads high.

The capacitor bench drives PLUS and senses the current into MINUS through a 0 V source, so
the plates' capacitance to the substrate is not counted. Its hand figure is the number of units
times ``1.5 fF/um2 x w x l + 40 aF/um x 2 (w + l)``, the kit's area and perimeter densities at
cap typical. The kit's cap corners scale only the area density (by 0.9 at cap bcs and 1.1 at
cap wcs), so ``cap_band`` covers them with 5 % for the wiring.
