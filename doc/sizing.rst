Sizing of opamp_ab
==================

``opamp_ab`` is a two-stage op-amp with a PMOS input pair folded into NMOS cascodes, a PMOS
mirror at the top, a Monticelli class-AB control between the output gates (nodes A and B) and
two Miller arrays: a cascoded array from OUT to the output-side fold node and a direct array
from OUT to the output PMOS gate (node A). The diode side of the fold has a second NMOS
cascode, the shield, between the top mirror's diode (node x) and the fold cascode. This page
gives the sizes, the currents, and the simulated figures at the nine corner points, each with
the run that made it. The op-amp is sized at schematic level, and its layout (``doc/layout.rst``)
is judged after extraction in the section of that name. Where a figure is given "with the
estimate", the run had
the routing estimate of ``rapt/blocks/opamp_ab.py`` beside the block
(``signoff/opamp_ab_routed.toml``, ``doc/crossings.rst``).

Every device is drawn as fingers of at most 10 um, inside the lv MOS model's valid range, and
the reasons for the changes against the earlier sizings are in ``doc/decisions.rst``.

Placed primitives
-----------------

The currents are from an operating point of the follower at rest at tt, 27 C
(``rapt opcheck``'s bench, ``python3 -m rapt.cli opcheck --out FILE``, run on 2026-12-25).

.. list-table::
   :header-rows: 1

   * - Instance
     - Primitive
     - Sizes (um)
     - Current at tt, 27 C
   * - XNB
     - ``CurrentMirror`` NMOS, ratios 2:2:2
     - 8 / 2 a unit
     - 5.0 uA from IBIAS, 5.6 uA to the PMOS class-AB stack, 6.8 uA to the PMOS bias diode
   * - XPB
     - ``CurrentMirror`` PMOS, ratios 5:20:5:5
     - 7.13 / 1 a unit
     - 26.6 uA tail, 6.8 uA to the NMOS class-AB stack, 7.0 uA to the cascode bias
   * - XCB
     - ``CascodeStack`` NMOS, both gates on the top drain
     - lower 1.5 / 0.7, upper 5.25 / 0.5
     - 7.0 uA; the lower device runs in triode and sets the sinks' drain voltage
   * - XIN
     - ``DiffPair`` PMOS, 4 fingers a side
     - 17.6 / 0.5 a side
     - 13.3 uA a side, N-well on the common source
   * - XFC
     - ``CascodeStack`` NMOS, two stacks
     - sinks 80 / 2 (10 fingers), cascodes 27 / 0.5 (4 fingers)
     - 23.6 uA a sink, 10.4 uA a cascode
   * - XSH
     - ``Cascode`` NMOS, gate on vgn
     - 10.8 / 0.5 (3 fingers)
     - 10.4 uA, between x and the diode-side cascode
   * - XTOP
     - ``CurrentMirror`` PMOS, ratio 4:4
     - 8.6 / 1.5 a unit
     - 10.3 uA a side
   * - XPS
     - ``CascodeStack`` PMOS, both devices diode-connected, upper device in its own N-well
     - lower 9.6 / 0.6 (2 fingers), upper 33 / 0.5 (6 fingers)
     - 5.6 uA
   * - XNS
     - ``CascodeStack`` NMOS, both devices diode-connected
     - lower 8.43 / 0.18 (3 fingers), upper 1.7 / 0.7
     - 6.8 uA
   * - XAB
     - ``PushPullPair`` wired as the floating pair between A and B
     - NMOS 4.91 / 0.4, PMOS 22.88 / 0.6 (4 fingers) in its own N-well on A
     - 3.2 uA in the NMOS and 7.1 uA in the PMOS
   * - XOUT
     - ``PushPullPair`` output stage
     - NMOS 5.58 / 0.18 (2 fingers), PMOS 88 / 0.4 (22 fingers)
     - 37.1 uA quiescent (25.3 uA at ss, -40 C and 53.0 uA at ff, 125 C)
   * - XCC
     - ``CapArray``, 4 by 5 units with a dummy ring, OUT to f2
     - 7.7 by 7.7 a unit
     - 1.80 pF (typical)
   * - XCA
     - ``CapArray``, one unit without dummies, OUT to A
     - 15.5 by 15.5
     - 0.36 pF (typical)

The sinks are built from fingers equal to the bias mirror's unit device, so their ratio holds in
weak inversion, and a test holds the sink finger to the unit.

Figures at the nine corner points
---------------------------------

The table is from ``signoff sim signoff/opamp_ab.toml loop psrr swing load_step drive
--schematic`` and the same benches of ``signoff/opamp_ab_routed.toml``, run on 2026-12-25 with
the sizes above. Where a cell has two figures, the first is the schematic and the second the
schematic with the routing estimate. The estimate moves no DC figure. The gain margin at rest is
not a row of the locked specification, and the datasheet's gain-margin row judges it at rest and
under load (below).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - DC gain (dB)
     - GBW (MHz)
     - Phase margin (deg)
     - Gain margin (dB)
     - Iq (uA)
   * - tt
     - -40
     - 74.9
     - 18.04 / 17.87
     - 67.3 / 64.6
     - 10.86 / 9.66
     - 107.0
   * - tt
     - 27
     - 71.6
     - 15.52 / 15.36
     - 68.7 / 66.3
     - 11.32 / 10.20
     - 115.4
   * - tt
     - 125
     - 67.2
     - 12.97 / 12.82
     - 70.4 / 68.2
     - 11.81 / 10.76
     - 128.5
   * - ss, cap wcs
     - -40
     - 75.6
     - 15.99 / 15.85
     - 69.2 / 66.6
     - 10.64 / 9.62
     - 97.4
   * - ss, cap wcs
     - 27
     - 72.1
     - 13.73 / 13.60
     - 70.7 / 68.4
     - 11.24 / 10.25
     - 106.0
   * - ss, cap wcs
     - 125
     - 67.7
     - 11.47 / 11.34
     - 72.4 / 70.4
     - 11.86 / 10.90
     - 119.1
   * - ff, cap bcs
     - -40
     - 74.7
     - 20.45 / 20.24
     - 64.9 / 62.1
     - 11.16 / 9.76
     - 117.7
   * - ff, cap bcs
     - 27
     - 71.5
     - 17.62 / 17.41
     - 66.2 / 63.6
     - 11.44 / 10.18
     - 125.6
   * - ff, cap bcs
     - 125
     - 66.5
     - 14.83 / 14.64
     - 67.7 / 65.4
     - 11.79 / 10.64
     - 139.8

After extraction
----------------

The table is from ``signoff run signoff/opamp_ab.toml`` on 2026-12-26, which judges every row on
the netlist that ``signoff`` extracts from the layout, wiring capacitance included and wire
resistance left out. Every row holds at the nine points but ``slew_1v08`` at ss, -40 C. The
gain margin is given at rest and, after the slash, the least with 50 or 100 uA sourced or sunk,
and the slew rate at 1.2 V and, after the slash, at 1.08 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - DC gain (dB)
     - GBW (MHz)
     - Phase margin (deg)
     - Gain margin (dB)
     - Iq (uA)
     - psrr_10k (dB)
     - Swing (V)
     - Slew (V/us)
   * - tt
     - -40
     - 74.9
     - 18.11
     - 66.4
     - 10.29 / 7.48
     - 107.0
     - 64.2
     - 0.055 / 1.153
     - 9.62 / 8.99
   * - tt
     - 27
     - 71.6
     - 15.57
     - 67.9
     - 10.72 / 8.04
     - 115.4
     - 62.9
     - 0.072 / 1.142
     - 9.93 / 9.32
   * - tt
     - 125
     - 67.2
     - 13.00
     - 69.6
     - 11.16 / 8.67
     - 128.5
     - 60.3
     - 0.106 / 1.119
     - 10.30 / 9.78
   * - ss, cap wcs
     - -40
     - 75.6
     - 16.02
     - 68.3
     - 10.19 / 7.74
     - 97.4
     - 63.2
     - 0.054 / 1.155
     - 8.42 / 7.66
   * - ss, cap wcs
     - 27
     - 72.1
     - 13.75
     - 70.0
     - 10.76 / 8.24
     - 106.0
     - 62.1
     - 0.069 / 1.144
     - 8.71 / 8.04
   * - ss, cap wcs
     - 125
     - 67.7
     - 11.47
     - 71.8
     - 11.32 / 8.86
     - 119.1
     - 60.0
     - 0.103 / 1.123
     - 9.06 / 8.54
   * - ff, cap bcs
     - -40
     - 74.7
     - 20.56
     - 63.8
     - 10.42 / 7.31
     - 117.7
     - 65.0
     - 0.057 / 1.151
     - 11.02 / 10.47
   * - ff, cap bcs
     - 27
     - 71.5
     - 17.70
     - 65.2
     - 10.70 / 7.89
     - 125.6
     - 63.4
     - 0.073 / 1.140
     - 11.36 / 10.77
   * - ff, cap bcs
     - 125
     - 66.5
     - 14.88
     - 66.9
     - 11.02 / 8.49
     - 139.8
     - 59.9
     - 0.109 / 1.113
     - 11.91 / 11.38

The worst figure of each row against the schematic's (``signoff sim --schematic``, 2026-12-25
and 2026-12-26):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted
     - Schematic
   * - gain
     - 60 dB
     - 66.50 dB
     - 66.5 dB
   * - gbw
     - 10 MHz
     - 11.47 MHz
     - 11.47 MHz
   * - phase_margin
     - 55 deg
     - 63.77 deg
     - 64.9 deg
   * - phase_margin_loaded
     - 55 deg
     - 64.24 deg
     - 65.3 deg
   * - gain_margin
     - 6 dB
     - 7.31 dB
     - 8.14 dB
   * - gain_margin_supply
     - 6 dB
     - 7.23 dB
     - 8.09 dB
   * - iq
     - 150 uA
     - 139.78 uA
     - 139.8 uA
   * - psrr_10k
     - 50 dB
     - 59.87 dB
     - 59.9 dB
   * - psrr_10k_1v08
     - 50 dB
     - 53.06 dB
     - 53.1 dB
   * - swing_low
     - 0.15 V
     - 0.109 V
     - 0.109 V
   * - swing_high
     - 1.05 V
     - 1.113 V
     - 1.113 V
   * - slew
     - 8 V/us
     - 8.42 V/us
     - 8.57 V/us
   * - slew_1v08
     - 8 V/us
     - 7.66 V/us, missed
     - 7.82 V/us, missed
   * - settle
     - 300 ns
     - 72.0 ns
     - 61.7 ns
   * - droop
     - 30 mV
     - 21.5 mV
     - 21.1 mV
   * - sink
     - 560 uA
     - 563.1 uA
     - 563.1 uA
   * - source
     - 1340 uA
     - 1346.0 uA
     - 1346.0 uA
   * - offset_sigma (stretch)
     - 4 mV
     - 1.38 mV
     - 1.15 mV

Sign-off extracts capacitance only, so the DC rows (gain, Iq, swing, drive) don't move. The
extracted node capacitances are in ``doc/layout.rst``. The least gain margin falls by 0.83 dB,
at ff, -40 C with 100 uA sourced as before. Of that, the 26.8 fF on node b costs about 0.4 dB
and the 47.8 fF on node a about 0.1 dB, which a schematic run with only those two beside the
block shows (``doc/layout.rst``). The phase margin at rest falls by 0.6 to 1.1 deg at the nine
points, and GBW rises by 0.0 to 0.5 %.

The slew rate falls by 1.4 to 2.5 % at the nine points and both supplies, and ``slew_1v08`` misses at ss,
-40 C by a little more than on the schematic, 7.66 against 7.82 V/us. While the input rises,
the tail current also charges the tail node, which climbs with the input, and the Miller arrays.
The extraction adds 77.5 fF to the tail node (14.4 fF of it to vgn, whose track runs beside
the tail's across the PMOS bias mirror) and 29.7 fF from f2 to OUT, most of it the TopMetal2
jump over the cascoded array. On the schematic at ss, -40 C and 1.08 V, 77.5 fF from tail to
ground alone takes the figure from 7.82 to 7.61 V/us, 29.7 fF from f2 to OUT alone to
7.73 V/us, and 125.7 fF on OUT alone leaves it at 7.82 V/us (``signoff sim load_step
--schematic --corner ss`` with each capacitance beside the block, 2026-12-26). The three together
give 7.53 V/us, below the extracted figure, because lumping the tail's capacitance to ground
overstates the part of it that couples to nodes moving with the tail. The droop grows by 1.9 to
3.1 %. The settling time grows by 4 to 29 %, to 72.0 ns at worst at ss, 125 C (55.7 ns there on
the schematic), because the loop is a little less damped, as the gain margin shows, and the
ringing takes one more swing to stay inside the 1 % band (the same ``load_step`` runs on the
schematic, 2026-12-26).

The routing estimate against the extraction
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The table sets the routing estimate, which the benches run beside the schematic, against the
wiring capacitance of the same nets in the extraction. The estimate column is the sum of the
estimate's entries on the net, so an entry between two of these nets (a, b and f2 to OUT) counts
on both. The extracted column is the sum of every capacitor on the net as ``net-caps``
reads it, which is split into the part to VSS and the part to every other net (VDD included).
The last column is the extracted figure over the estimate. To regenerate the table, run ``make
views`` and ``signoff extract signoff/opamp_ab.toml opamp_ab``, then ``python3 -m rapt.cli
net-caps --estimate-table build/extracted/opamp_ab.spice --out doc/routing_table.rst``. A test
extracts the block afresh and fails while the committed table differs from the one it writes,
so the table must be regenerated after every change to the layout or to the estimate.

.. include:: routing_table.rst

The estimate's total lies within a factor of 2 of the extraction on every net but vgn, which
carries 56.4 fF against the estimate's 20 fF, most of it to vbc (17.5 fF) and to the tail
(14.4 fF). Node f2 comes close, at 1.98 times its estimate. The estimate puts almost all of its
capacitance to VSS, while the extraction puts most of it between nets. Of the estimate's three
entries to OUT, 10 fF each, the extraction has 29.7 fF from f2, 5.5 fF from a and 1.9 fF from b.

With 100 uA sourced at ss, -40 C, the gain margin is 8.50 dB on the schematic, 7.68 dB with
the estimate and 7.76 dB on the extracted block (``signoff sim signoff/opamp_ab.toml loop
--corner ss --at temp=-40 --at iload_ua=100 -j 1``, which extracts the block, the same with
``--schematic``, and the same with ``--schematic`` on ``signoff/opamp_ab_routed.toml`` for the
estimate, 2026-12-26). At this point the estimate is 0.08 dB more pessimistic than the
extraction.

Stability under load
--------------------

The datasheet rates OUT for a DC load of up to 100 uA either way. The tables give the gain
margin in dB, and after the slash the phase margin in deg, with the ``loop`` bench's DC load at
the nine points, from the runs named above. The phase margin at rest is in the table above.
Every figure meets its row (6 dB and 55 deg).

On the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - 100 uA sunk
     - 50 uA sunk
     - At rest
     - 50 uA sourced
     - 100 uA sourced
   * - tt
     - -40
     - 24.85 / 75.5
     - 28.90 / 74.1
     - 10.86
     - 8.33 / 69.1
     - 8.26 / 73.3
   * - tt
     - 27
     - 25.48 / 76.4
     - 30.39 / 74.5
     - 11.32
     - 9.04 / 70.6
     - 8.83 / 74.4
   * - tt
     - 125
     - 26.66 / 77.0
     - 19.90 / 74.6
     - 11.81
     - 9.89 / 72.3
     - 9.53 / 75.6
   * - ss, cap wcs
     - -40
     - 26.21 / 77.5
     - 29.70 / 76.5
     - 10.64
     - 8.38 / 72.6
     - 8.50 / 76.8
   * - ss, cap wcs
     - 27
     - 26.20 / 78.4
     - 30.83 / 76.9
     - 11.24
     - 9.04 / 73.7
     - 9.00 / 77.5
   * - ss, cap wcs
     - 125
     - 26.96 / 79.0
     - 21.02 / 76.9
     - 11.86
     - 9.90 / 75.0
     - 9.65 / 78.3
   * - ff, cap bcs
     - -40
     - 24.05 / 73.0
     - 28.16 / 71.3
     - 11.16
     - 8.41 / 65.3
     - 8.14 / 69.2
   * - ff, cap bcs
     - 27
     - 24.93 / 73.9
     - 29.93 / 71.7
     - 11.44
     - 9.11 / 67.2
     - 8.75 / 70.7
   * - ff, cap bcs
     - 125
     - 26.44 / 74.5
     - 19.10 / 71.7
     - 11.79
     - 9.89 / 69.1
     - 9.40 / 72.1

With the routing estimate:

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - 100 uA sunk
     - 50 uA sunk
     - At rest
     - 50 uA sourced
     - 100 uA sourced
   * - tt
     - -40
     - 25.27 / 73.6
     - 18.21 / 71.9
     - 9.66
     - 7.52 / 67.1
     - 7.41 / 71.8
   * - tt
     - 27
     - 25.78 / 74.5
     - 17.45 / 72.3
     - 10.20
     - 8.22 / 68.7
     - 8.00 / 72.9
   * - tt
     - 125
     - 26.75 / 75.1
     - 16.06 / 72.4
     - 10.76
     - 9.04 / 70.5
     - 8.68 / 74.1
   * - ss, cap wcs
     - -40
     - 26.69 / 75.7
     - 18.68 / 74.4
     - 9.62
     - 7.63 / 70.9
     - 7.68 / 75.5
   * - ss, cap wcs
     - 27
     - 26.60 / 76.7
     - 18.21 / 74.9
     - 10.25
     - 8.28 / 72.0
     - 8.20 / 76.2
   * - ss, cap wcs
     - 125
     - 27.18 / 77.3
     - 16.86 / 75.0
     - 10.90
     - 9.11 / 73.4
     - 8.84 / 77.1
   * - ff, cap bcs
     - -40
     - 24.34 / 70.9
     - 17.94 / 68.9
     - 9.76
     - 7.51 / 62.9
     - 7.23 / 67.3
   * - ff, cap bcs
     - 27
     - 25.11 / 71.8
     - 16.89 / 69.3
     - 10.18
     - 8.20 / 65.0
     - 7.85 / 68.9
   * - ff, cap bcs
     - 125
     - 26.36 / 72.5
     - 15.38 / 69.4
     - 10.64
     - 8.98 / 67.0
     - 8.50 / 70.4

Before the repair the gain margin fell to 3.85 dB with 100 uA sourced at ss, -40 C (2.77 dB with
the estimate), while the phase margin rose. The direct Miller array on node A now holds the
output PMOS's local loop while it carries the load (``doc/decisions.rst``), and the least gain
margin under load is 8.14 dB (7.23 dB with the estimate), at ff, -40 C with 100 uA sourced. The
least phase margin under load is 65.3 deg (62.9 deg with the estimate), at ff, -40 C with 50 uA
sourced. The ``gain_margin_supply`` row judges the same loads at 1.08 and 1.32 V, where the least
gain margin is 8.09 dB on the schematic and 7.14 dB with the estimate (ff, -40 C, 1.32 V,
100 uA sourced).

From the rated load to the peak drive
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The peak drive rows offer 1340 uA sourced and 560 uA sunk, but only with the inputs overdriven,
so the follower's loop was also run with DC loads beyond the rated 100 uA, up to those figures
(``signoff sim signoff/opamp_ab.toml loop --schematic --at iload_ua=... --at temp=-40,27,125``
and the same with ``signoff/opamp_ab_routed.toml``, 2026-12-26). The table gives the least gain
margin in dB over the nine points at each sourced load; the ``gain_margin_supply`` row's runs
give it at 1.08 and 1.32 V in the same sweep. Every least figure is at ff, -40 C, except at
1340 uA and 1.08 V, where it is at ff, 125 C.

.. list-table::
   :header-rows: 1

   * - Sourced (uA)
     - 1.2 V
     - 1.08 V
     - 1.32 V
     - 1.2 V, with the estimate
     - Phase margin at 1.2 V (deg)
   * - 100
     - 8.14
     - 8.33
     - 8.09
     - 7.23
     - 69.2
   * - 200
     - 8.57
     - 8.88
     - 8.38
     - 7.60
     - 73.4
   * - 400
     - 9.64
     - 10.01
     - 9.37
     - 8.52
     - 76.4
   * - 600
     - 10.47
     - 10.86
     - 10.16
     - 9.25
     - 77.7
   * - 1000
     - 11.65
     - 12.16
     - 11.30
     - 10.29
     - 78.9
   * - 1340
     - 12.37
     - 13.09
     - 12.00
     - 10.94
     - 79.4

The gain margin rises with the sourced load on the repaired design, so the follower stays
stable up to the source row's figure; these runs don't separate the poles that make it rise.
Before the repair the same follower had -0.37 dB with 500 uA sourced at ss, -40 C (finding R19
of the design review). Sunk loads from 150 to 560 uA leave 15.8 dB or more on the schematic and
14.6 dB or more with the estimate, at every supply. A 10 mV input step on the follower with
5 pF and 1340 uA sourced overshoots by 0.1 % at ff, -40 C and by 0.0 % at ss, -40 C,
with no ringing left 0.5 us after the step, against 1.9 % with 100 uA sourced at ff, -40 C
(a scratch transient deck on the schematic, 2026-12-26, not committed), which agrees with the
margins' sense. No row judges loads above 100 uA, and the datasheet still rates OUT for 100 uA.

The offset bench (``signoff sim signoff/opamp_ab.toml offset --schematic --samples 30``, run on
2026-12-25) gave a standard deviation of 1.15 mV over 30 fixed-seed mismatch samples at tt,
against the stretch row's 4 mV, with single samples from -1.98 to 3.57 mV. It was 1.14 mV
before the repair, with the input pair at twice its present length.

Design targets
--------------

The schematic was sized to targets tighter than the locked rows, so that extraction can take
some margin. The table gives the worst figure at the nine points on the schematic and with the
routing estimate, and every target holds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Locked row
     - Target
     - Worst on the schematic, and where
     - Worst with the estimate
   * - psrr_10k
     - at least 50 dB
     - at least 53 dB
     - 59.9 dB at ff, 125 C
     - 59.9 dB
   * - swing_low
     - at most 0.15 V
     - at most 0.13 V
     - 0.109 V at ff, 125 C
     - 0.109 V
   * - swing_high
     - at least 1.05 V
     - at least 1.07 V
     - 1.113 V at ff, 125 C
     - 1.113 V
   * - DC gain
     - at least 60 dB
     - at least 63 dB
     - 66.5 dB at ff, 125 C
     - 66.5 dB
   * - GBW
     - at least 10 MHz
     - at least 11 MHz
     - 11.47 MHz at ss, 125 C
     - 11.34 MHz
   * - Phase margin at rest
     - at least 55 deg
     - at least 60 deg
     - 64.9 deg at ff, -40 C
     - 62.1 deg
   * - Gain margin at rest
     - (no row)
     - at least 7 dB
     - 10.64 dB at ss, -40 C
     - 9.62 dB at ss, -40 C
   * - Iq
     - at most 150 uA
     - at most 142 uA
     - 139.8 uA at ff, 125 C
     - 139.8 uA
   * - Headroom
     - (no row)
     - at least 50 mV for every judged device in every state of ``rapt opcheck``
     - 52.0 mV, the output-side fold cascode at ff, 125 C while sourcing
     - (a DC figure)

Iq has 2.2 uA to spare against its target at ff, 125 C, and the target is what keeps the locked
row under mismatch there. 30 fixed-seed mismatch samples at ff, 125 C (``signoff sim
signoff/opamp_ab.toml loop --schematic --corner ff --samples 30 --at temp=125 --at
iload_ua=0``, 2026-12-25) drew 148.6 uA at most. The specification's own mismatch run is at tt
only. A candidate with 22 tail devices, which held the slew row at 1.08 V, drew 144.5 uA
nominal and up to 154.2 uA in the same run, so the design keeps 20 (``doc/decisions.rst``).

Budget against simulation
-------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Plan's estimate at its binding corner
     - Simulated worst, and where
     - Margin
   * - DC gain
     - at least 60 dB
     - 69 dB at ff, 125 C
     - 66.5 dB at ff, 125 C
     - 6.5 dB
   * - GBW
     - at least 10 MHz
     - 11.6 MHz at ss, 125 C, cap wcs
     - 11.47 MHz at ss, 125 C, cap wcs
     - 15 %
   * - Phase margin
     - at least 55 deg
     - 56 deg at ff, -40 C, cap bcs
     - 64.9 deg at ff, -40 C, cap bcs
     - 9.9 deg
   * - Iq
     - at most 150 uA
     - 135 uA at ff, -40 C
     - 139.8 uA at ff, 125 C
     - 10.2 uA

GBW is budgeted at the loop gain's unity crossing, which the row measures. The DC gain is lower
than the plan's estimate because the output NMOS is short (0.18 um) and its output
conductance is high. The longer top mirror (1.5 um) makes up part of that in the first stage.

The gain margin at rest is 10.64 to 11.86 dB on the schematic. The loop's phase reaches
-180 deg between 40 and 67 MHz at rest, beyond the non-dominant pair of the cascoded Miller
loop, where the phase falls steeply, so the loop is better described by its gain margin than by
its phase margin.

Iq is highest at ff, 125 C, where the output stage carries 53.0 uA and the PMOS bias currents
are highest.

Supply rejection
----------------

The ``psrr`` bench gave these figures at the nine points in the runs named above. The Fourier
and AC figures at 10 kHz agree within 0.02 dB everywhere, and the routing estimate moves the
10 kHz figure by less than 0.01 dB. At 1.08 V the ``psrr_10k_1v08`` row reads 53.1 dB at worst
(ss, -40 C), where the first repair read 45.3 dB with the tail source in triode
(``doc/crossings.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 kHz at -40, 27, 125 C (dB)
     - 1 MHz at -40, 27, 125 C (dB)
   * - tt
     - 64.2, 62.9, 60.3
     - 39.5, 38.1, 36.4
   * - ss, cap wcs
     - 63.2, 62.1, 60.0
     - 38.3, 36.9, 35.2
   * - ff, cap bcs
     - 65.0, 63.4, 59.9
     - 40.8, 39.4, 37.8

The rejection is set at DC and is input-referred, so a DC run of the follower at VDD of 1.20
and 1.21 V gives the figure at 10 kHz. The first sizing missed the row (44.3 dB at ss, 125 C)
through two paths, which DC runs of the first sizing (0989fa3) at tt, 27 C found. Those runs
were not repeated on the present sizes:

1. x, the top mirror's diode, follows VDD. The diode-side fold cascode (gm/gds of about 27)
   carried part of that to f1 (0.88 mV for 10 mV), while f2 on the output side moved less
   (0.61 mV), and the sinks turned the difference into current. This was about 70 % of the
   imbalance.
2. The top mirror's output (node a) follows vgp through the class-AB loop and falls a little
   behind VDD, while x rises a little ahead of it. The output then sees its VSD grow more than
   its diode's and gives the difference as current into a.

The shield (XSH) stacks a second cascode on the diode side, so x reaches f1 only through both
cascodes. On the sizes of the first repair, two runs of ``rapt opcheck --corner tt --temp 27
--state rest --runs DIR`` at ``--vdd 1.2`` and ``--vdd 1.21`` moved x by 10.39 mV, a by
9.13 mV, and f1 and f2 both by 0.57 mV, 1 uV apart. The second path is what remains, and it
scales with the top mirror's output conductance, which the longer top mirror (1.5 um) lowers.

The shield still pays for itself. A copy of the schematic without XSH, with x joined to the
diode-side cascode's drain, gave 48.2 dB at worst (ss, 125 C) against 59.9 dB at worst with it,
and 45.6 dB against 53.1 dB at 1.08 V, on the same bench (``signoff sim`` of the ``psrr``
bench on that netlist, 2026-12-25), so the locked row would miss without it
(``doc/decisions.rst``).

A per-instance split of the first sizing, which moved one instance at a time onto a clean
supply, gave large opposite shares to the top mirror and the output stage. Those shares are
not a measure of either path: moving only XTOP or only XOUT breaks the VDD reference that a
and x share, so each share holds a large term that the other cancels. That table has been
dropped.

Hand estimate of dVout/dVDD
^^^^^^^^^^^^^^^^^^^^^^^^^^^

``rapt analyse opamp_ab`` estimates dVout/dVDD from gm, gmb, gds and the currents of the
follower's operating point at rest (``rapt/analysis/supply.py``) and compares it with the DC
run of the same follower. The estimate follows the two paths above:

* The PMOS bias diode and the PMOS class-AB stack hang from VDD, and the NMOS sources that feed
  them take more current as they rise. So the tail current grows, which lowers the current of
  the top mirror's diode and lets x rise by 1 + (dI_tail / dVDD) / (2 gm_diode), and vgp falls
  behind VDD by the stack's 1 / gm over the feeding source's gds.
* a follows vgp, less the growth of the floating PMOS's VDS.
* The top mirror's output gives (gm_out - gm_diode) (1 - dx) + gds_out (1 - da) - gds_diode
  (1 - dx) more current, per volt of VDD.
* f1 moves by x through the shield and the cascode (gds / (gm + gmb) each), plus vgn through
  the cascode; f2 moves by b through the output-side cascode; the sinks' gds turn the
  difference into current.
* dVout/dVDD is minus the sum of both currents over gm1.

At tt, 27 C (``python3 -m rapt.cli analyse opamp_ab --corner tt --temp 27``, run on
2026-12-25) the estimate is -0.637 mV/V against -0.717 mV/V from the DC run, 0.89 times. The
mirror term is 124.9 nA/V and the fold-node term 12.7 nA/V, so the estimate confirms that the
top mirror's VSD mismatch is what remains. The comparison is judged within 1.5 times either
way, and ``tests/test_supply.py`` holds it.

Swing, load step and drive
--------------------------

The ``swing``, ``load_step`` and ``drive`` benches gave these figures on the schematic in the
runs named above. ``drive`` holds OUT at 0.15 V and at VDD - 0.15 V (1.05 V) with the inputs
0.2 V apart, and gives the current that OUT sinks and sources there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - out_low_v (V)
     - out_high_v (V)
     - droop_mv
     - settle_ns
     - slew_v_per_us
     - sink_ua
     - source_ua
   * - tt
     - -40, 27, 125
     - 0.055, 0.072, 0.106
     - 1.153, 1.142, 1.119
     - 14.0, 16.2, 19.1
     - 55, 50, 55
     - 9.8, 10.1, 10.5
     - 1110, 951, 733
     - 2346, 2004, 1691
   * - ss, cap wcs
     - -40, 27, 125
     - 0.054, 0.069, 0.103
     - 1.155, 1.144, 1.123
     - 16.0, 18.4, 21.1
     - 56, 62, 56
     - 8.6, 8.9, 9.3
     - 1014, 874, 678
     - 2237, 1886, 1571
   * - ff, cap bcs
     - -40, 27, 125
     - 0.057, 0.073, 0.109
     - 1.151, 1.140, 1.113
     - 12.0, 14.2, 17.1
     - 45, 49, 53
     - 11.2, 11.6, 12.2
     - 1165, 990, 762
     - 2522, 2176, 1852

The slew rate is the tail current over the sum of both Miller arrays. It is least at ss, -40 C,
on the rising step, 8.57 V/us on the schematic and 8.35 V/us with the estimate. At 1.08 V the
``slew_1v08`` row misses at ss, -40 C (7.82 V/us, and 7.60 V/us with the estimate, which also
reads 7.99 V/us at ss, 27 C), where the step's top lies near the end of the input range
(``doc/decisions.rst``). With the estimate, settling takes at most 73 ns and the droop is at
most 23.3 mV.

In the first sizing the output NMOS (4 / 0.5 um) limited the low swing at 125 C. At 0.22 V out
it carried the 43 uA load and 16 to 30 uA of the output PMOS's current in triode, and the
second stage's gain fell below what a 1 % error needs. The output NMOS is now 5.58 / 0.18 um,
whose saturation voltage is lower at the same current. The short channel's higher threshold
keeps node B at rest high enough for the output-side fold cascode at ff, 125 C, where a wide
device at 0.5 um would have put that cascode in triode.

The output stage sinks 678 uA at 0.15 V and sources 1571 uA at 1.05 V at its weakest point at
1.2 V (ss, 125 C). At 1.08 V the same point gives 563.1 uA and 1346.0 uA at VDD - 0.15 V, the
least of the nine points at both supplies and of the crossings study at 1.08 V (``signoff sim
signoff/opamp_ab.toml drive --schematic --at vdd=1.08,1.2 --at temp=-40,27,125`` and
``signoff sim signoff/crossings.toml drive --schematic``, 2026-12-26). The peak drive rows take
those figures rounded down to 10 uA: at least 560 uA sunk and 1340 uA sourced, judged at 1.08 and
1.2 V, and they hold only while the inputs are overdriven. The output current budget of finding
R11, 45 uA into the 10 kOhm load and 40 uA to slew 5 pF at 8 V/us, is far below them.
``tests/test_drive.py`` compares the bench with C dV/dt of a 1 nF load that slews through the same
voltages, within 10 % at tt, 27 C and at ss, 125 C.

Hand analysis
-------------

``rapt analyse opamp_ab`` takes gm, gds and the gate capacitances from an ngspice ``.op`` of the
follower, applies ``two_stage`` and compares the result with an ``.ac`` run of the same
follower. Its Miller capacitance is the sum of both arrays, because node A follows node B
through the floating pair near f0. At tt, 27 C (``python3 -m rapt.cli analyse opamp_ab
--corner tt --temp 27``, run on 2026-12-25) the hand DC gain is 3783 against 3814 simulated
(0.8 % low) and the hand unity-gain frequency is 15.87 MHz against 15.52 MHz (2.3 % high). The
model lumps nodes A and B into one node, but the floating class-AB pair keeps them apart near
f0, so its phase margin (23.9 deg against 68.7 deg) and its gain at f0 read far off. These two figures are printed and not
judged on the op-amp, and the test that would hold them is kept as a listed miss.

Headroom
--------

``rapt opcheck`` runs the follower at the nine points at rest, sourcing 50 uA and sinking
50 uA, and takes each device's margin as its VDS less its knee. The knee is the VDS at which
the output conductance has doubled from its saturated value, where the saturated value at
each VDS comes from a straight line fitted to 1/gds between 0.5 and 0.9 V (see
``doc/decisions.rst``). Diode-connected devices, dummies and the triode device of the cascode
bias are not judged. The run below is ``python3 -m rapt.cli opcheck`` on 2026-12-25, and it
passes every state.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Worst at rest
     - Worst sourcing
     - Worst sinking
   * - tt
     - -40, 27, 125
     - 58.9, 60.9, 67.1 mV (sink)
     - 58.4, 60.3, 66.2 mV (sink)
     - 58.8, 60.8, 66.9 mV (sink)
   * - ss, cap wcs
     - -40, 27, 125
     - 58.8, 61.2, 67.9 mV (sink)
     - 58.3, 60.6, 67.0 mV (sink)
     - 52.7 mV (floating PMOS), 61.1, 67.7 mV (sink)
   * - ff, cap bcs
     - -40, 27, 125
     - 58.3, 59.9, 61.1 mV (sink)
     - 57.9, 59.4 mV (sink), 52.0 mV (output-side cascode)
     - 58.2, 59.8, 60.9 mV (sink)

While the output sinks, the floating class-AB PMOS (``xab.xp``) carries the whole floating
current, and its VDS is A - B. At ss, -40 C it is 0.163 V against a knee of 0.110 V. The tail
source, which limited the first repair at ss, keeps 92 mV or more at 1.2 V, because the pair at
0.5 um needs less VSG. The shield keeps 130.3 mV or more in every state.

At 100 uA and at 1.08 V
^^^^^^^^^^^^^^^^^^^^^^^

The same command with ``--load-ua 100``, with ``--vdd 1.08``, and with both (2026-12-25) misses
the target in these states. Each figure is the least margin of the device over the states
named.

.. list-table::
   :header-rows: 1

   * - Run
     - Device
     - States under 50 mV
     - Least margin
   * - 1.2 V, 100 uA
     - floating PMOS ``xab.xp``
     - ss at -40 and 27 C, sinking
     - 4.0 mV (ss, -40 C)
   * - 1.2 V, 100 uA
     - output-side fold cascode ``xfc.xu2``
     - ff, 125 C, sourcing
     - 39.3 mV
   * - 1.08 V, 50 uA
     - tail source ``xpb.xm10``
     - every state at tt and ss
     - -22.1 mV (ss, 27 C)
   * - 1.08 V, 50 uA
     - floating PMOS ``xab.xp``
     - 7 states at ss and at tt, -40 C
     - -41.7 mV (ss, -40 C, sinking)
   * - 1.08 V, 50 uA
     - shield ``xsh``, floating NMOS ``xab.xn``, output-side cascode ``xfc.xu2``
     - ss, -40 and 27 C; ff, 125 C sourcing
     - 17.3, 38.3 and 43.2 mV
   * - 1.08 V, 100 uA
     - floating PMOS ``xab.xp``
     - 11 states at ss and tt
     - -76.4 mV (ss, -40 C, sinking)
   * - 1.08 V, 100 uA
     - tail source, shield, floating NMOS, output-side cascode, a sink
     - as at 50 uA
     - -22.2, 17.3, 8.6, 30.7 and 49.7 mV

These targets are missed and listed in ``signoff/pending``. Every row holds at 1.08 V except
``slew_1v08`` (``doc/crossings.rst``), because a device a few tens of mV into its knee at DC
still gives the gain that the loop needs at those points. The attempts, each run with ``rapt
opcheck`` at 1.2 V and 100 uA on an earlier candidate of this repair (a 32 / 0.5 um pair at 16
tail devices), which had the floating PMOS at 6.3 mV at ss, -40 C while sinking and the
output-side cascode at 38.7 mV at ff, 125 C while sourcing:

1. The output NMOS one and a half times as wide (3 fingers), with the NMOS class-AB stack's
   lower device widened to match: the floating PMOS rose to 39.1 mV, but the output-side
   cascode fell to 11.8 mV, because B then sits lower at rest.
2. The floating PMOS at 0.8 um: 12.9 mV, with the phase margin at rest at 58.3 deg with the
   estimate.
3. The cascode bias's lower device at 0.6 um, which moves headroom from the sinks to the
   cascodes: 6.2 mV, with the sinks at 43.0 mV.
4. The floating NMOS and the NMOS stack's upper device twice as wide: the diode-side fold
   cascode fell to 5.6 mV, because the shield's gate (vgn) moves with the stack.

At 1.08 V the tail source stays under the target at ss, because the inputs sit at 0.5 V and
the slow PMOS pair needs most of the rest of the supply. The wider candidate pair kept it at
19.4 mV (ss, 27 C), and the built pair leaves it 22.1 mV into triode there. That pair was
dropped for its slew rate (``doc/decisions.rst``).

Circuit faults on the schematic
-------------------------------

Each patch in ``tests/faults`` for the op-amp was applied to a copy of the project, and every
bench of ``signoff/opamp_ab.toml`` was run on the copy's schematic at the nine points
(``python3 -m rapt.cli build --out build``, then ``signoff sim signoff/opamp_ab.toml loop psrr
swing load_step drive offset --schematic``). That covers the rows at 1.08 and 1.32 V as well.
The output NMOS was run again on 2026-12-26 against the peak drive rows; the other two rows are
from the runs of 2026-12-25 with ``loop swing drive``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row meant to catch it
     - Figures at the nine points
     - Caught
   * - Both floating class-AB devices widened 8 times
     - iq
     - Iq 167.6 to 256.5 uA
     - yes, at every point
   * - Cascoded Miller array (XCC) opened, XCA kept
     - phase_margin
     - phase margin 9.0 to 14.2 deg; under load 3.2 to 44.4 deg
     - yes, at every point
   * - Output NMOS halved
     - sink
     - sink 281.6 to 582.3 uA against 560 uA; gain up by 0.20 to 0.55 dB; swing_low 0.070 to
       0.137 V
     - yes, at 17 of the sink row's 18 points

With XCC open, the direct array alone keeps the phase margin positive, where the open array
used to leave it at -26.7 to -24.1 deg. The gain margin at rest misses only at ss, -40 C
(5.1 dB), so the phase-margin rows are the ones that catch the fault everywhere.

The halved output NMOS raises the gain, as finding R4 expected, and halves what OUT sinks, so
the peak drive row catches it everywhere but at ff, -40 C and 1.2 V (582.3 uA). No other row
fails: its least gain margin under load is 6.88 dB (6.61 dB at 1.08 or 1.32 V), at ff, -40 C
with OUT sourcing.

Each of the three now has ``[[fault]]`` entries in ``signoff/opamp_ab.toml``, run on the
extracted layout of its patched copy (``signoff run signoff/opamp_ab.toml``, 2026-12-26). The
widened class-AB pair fails iq at every point (167.6 to 256.5 uA), the opened array fails
phase_margin at every point (6.6 to 11.5 deg), and the halved output NMOS fails the sink row
(281.6 to 582.3 uA). Its entries on swing_low (0.136 V at worst) and gain (67.05 dB at worst)
stay uncaught and are listed in ``signoff/pending``. ``doc/layout.rst`` records that each
patched copy is clean in DRC and LVS against its own schematic.

Survivors of the random draw
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The design review's random draw of 30 single-device changes (seed 20261225, on the schematic
before the output-stage repair) left changes that failed no row. Each substantive one is now a
patch in ``tests/faults`` (``draw_*.patch``) against the repaired netlist, run as above on
2026-12-26. They are a measure of the specification's reach, not gates: they have no
``[[fault]]`` entry and fail no CI run. ``tests/test_faults.py`` checks that each patch changes
the netlist lines its name says. The review names seven distinct changes, though it counts
eight; the record of the draw itself is not in the project, so the eighth was not identified.

.. list-table::
   :header-rows: 1

   * - Patch
     - Change
     - Figures that move most at the nine points (unpatched)
     - Caught
   * - ``draw_shield_drain_on_source``
     - one of the shield cascode's three fingers with its drain on xc
     - psrr_10k 58.64 dB (59.87 dB)
     - no
   * - ``draw_nstack_lower_drain_on_source``
     - one of the NMOS class-AB stack's three lower fingers with its drain on VSS
     - Iq 146.0 uA at most (139.8 uA)
     - no
   * - ``draw_nstack_lower_finger_off``
     - the same finger with its gate on VSS
     - Iq 145.9 uA at most
     - no
   * - ``draw_nstack_lower_finger_removed``
     - the same finger taken out
     - Iq 146.0 uA at most
     - no
   * - ``draw_nstack_lower_finger_wide``
     - the same finger at twice its width
     - gain margin under load 7.66 dB (8.14 dB); settling 70.5 ns (61.7 ns)
     - no
   * - ``draw_pstack_lower_finger_long``
     - one of the PMOS class-AB stack's two lower fingers at twice its length
     - Iq 147.5 uA at most (139.8 uA)
     - no
   * - ``draw_pstack_upper_finger_wide``
     - one of the PMOS class-AB stack's six upper fingers at twice its width (one of three
       when the draw was made)
     - phase margin 63.8 deg (64.9 deg); settling 68.2 ns (61.7 ns)
     - no
   * - ``draw_shield_bypassed``
     - x joined to xc, a short across the whole shield
     - psrr_10k 48.17 dB; psrr_10k_1v08 45.61 dB (53.06 dB)
     - yes, psrr_10k at 2 points and psrr_10k_1v08 at 6
   * - ``draw_nstack_lower_shorted``
     - nm joined to VSS, a short across the whole lower device
     - psrr_10k 31.77 dB; swing_high 0.674 V; droop 64.4 mV; loaded phase margin 40.7 deg
     - yes, at every point on several rows

A finger with its drain on its source's net carries no current, so the first two rows act as a
finger taken out; the three changes to the NMOS stack's lower device read alike to within
0.1 uA. The review calls these changes a bypassed shield and a shorted lower device, so the last
two patches take that reading too, a short that joins the two nets, and the rows catch both.
Of the figures that the survivors move, the nearest to its limit is Iq at 147.5 uA against
150 uA, nominal at ff, 125 C; no mismatch was run on the patched copies. ``signoff/pending``
lists the seven survivors as ``rapt:draw:NAME`` with these figures. The design is not made
weaker to catch them.

The design review's second draw (seed 20261226, on the repaired schematic, every bench but
offset at the nine points) left six changes to the circuit that no row caught. Three are changes
of the first draw and keep its patches. The other four have patches of their own. Each was run
on a patched copy of the schematic and on the extracted netlist of the unpatched layout with the
same device edited by ``python3 -m rapt.study.draw``, because the layout is drawn from the
primitives and does not follow a change to one finger. The edited netlist keeps the wiring as
drawn. The unedited extracted netlist run this way gives the same 117 loop figures at tt as
``signoff sim`` on the layout. The figures below are ``signoff sim`` of every bench but offset,
run on 2026-12-26, with the unpatched figure of the same netlist in parentheses.

.. list-table::
   :header-rows: 1

   * - Patch
     - Change
     - Schematic
     - Extracted
     - Caught
   * - ``draw_miller_direct_half``
     - the direct Miller array XCA at half its width
     - gain_margin_swing 5.75 dB (7.48 dB) at 3 of 72 points
     - gain_margin 5.51 dB (7.31 dB), gain_margin_supply 5.39 dB (7.23 dB), gain_margin_swing
       4.88 dB (6.70 dB), at 17 points in all
     - yes
   * - ``draw_class_ab_pmos_finger_open``
     - one of the four fingers of the floating class-AB PMOS with its drain open
     - phase margin 61.40 deg (64.86 deg), psrr_10k_loaded 52.16 dB (53.54 dB)
     - phase margin 60.23 deg (63.77 deg), psrr_10k_loaded 52.16 dB (53.55 dB)
     - no
   * - ``draw_shield_drain_on_source``
     - one of the shield cascode's three fingers with its drain on xc
     - psrr_10k 58.64 dB (59.87 dB)
     - psrr_10k 58.64 dB (59.87 dB)
     - no
   * - ``draw_shield_finger_removed``
     - one of the shield cascode's three fingers taken out
     - psrr_10k 58.64 dB (59.87 dB)
     - psrr_10k 58.64 dB (59.87 dB)
     - no
   * - ``draw_nstack_lower_drain_on_source``
     - one of the NMOS class-AB stack's three lower fingers with its drain on VSS
     - Iq 146.0 uA (139.8 uA)
     - Iq 146.0 uA (139.8 uA)
     - no
   * - ``draw_pstack_upper_finger_wide``
     - one of the PMOS class-AB stack's six upper fingers at twice its width
     - phase margin 63.80 deg (64.86 deg)
     - gain_margin_swing 6.63 dB (6.70 dB), phase margin 62.68 deg (63.77 deg)
     - no
   * - ``draw_pstack_upper_finger_long``
     - one of the PMOS class-AB stack's six upper fingers at twice its length
     - Iq 141.1 uA (139.8 uA)
     - Iq 141.1 uA (139.8 uA)
     - no

The half-width direct array is caught by the stability rows, and after extraction by three of
them. The open finger of the floating PMOS adds two points to the miss of
``psrr_10k_1v08_loaded`` (tt and ff at 125 C, 49.3 and 49.0 dB), a row that the unpatched block
already misses, so it counts as a survivor. ``signoff/pending`` lists each survivor as
``rapt:draw:NAME``.
