Sizing of opamp_ab
==================

``opamp_ab`` is a two-stage op-amp with a PMOS input pair folded into NMOS cascodes, a PMOS
mirror at the top, a Monticelli class-AB control between the output gates (nodes A and B) and
two Miller arrays: a cascoded array from OUT to the output-side fold node and a direct array
from OUT to the output PMOS gate (node A). The diode side of the fold has a second NMOS
cascode, the shield, between the top mirror's diode (node x) and the fold cascode, and IBIAS
enters through an NMOS cascode that also cascodes the feed of the PMOS bias diode. This page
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
(``rapt opcheck``'s bench, ``python3 -m rapt.cli opcheck --corner tt --temp 27 --state rest --out
FILE``, run on 2026-12-26).

.. list-table::
   :header-rows: 1

   * - Instance
     - Primitive
     - Sizes (um)
     - Current at tt, 27 C
   * - XIC
     - ``Cascode`` NMOS, diode-connected on IBIAS
     - 4 / 1
     - 5.0 uA from IBIAS, into the NMOS bias diode (``ib``)
   * - XNB
     - ``CurrentMirror`` NMOS, ratios 2:2:2
     - 8 / 2 a unit
     - 5.0 uA in the diode, 5.6 uA to the PMOS class-AB stack, 5.2 uA to the PMOS bias diode
   * - XNC
     - ``Cascode`` NMOS, gate on IBIAS
     - 8 / 1
     - 5.2 uA, between the PMOS bias diode (pb) and XNB's output
   * - XPB
     - ``CurrentMirror`` PMOS, ratios 4:21:5:5
     - 7.13 / 1 a unit
     - 26.8 uA tail, 6.5 uA to the NMOS class-AB stack, 6.7 uA to the cascode bias
   * - XCB
     - ``CascodeStack`` NMOS, both gates on the top drain
     - lower 1.5 / 0.7, upper 5.25 / 0.5
     - 6.7 uA; the lower device runs in triode and sets the sinks' drain voltage
   * - XIN
     - ``DiffPair`` PMOS, 4 fingers a side
     - 17.6 / 0.5 a side
     - 13.4 uA a side, N-well on the common source
   * - XFC
     - ``CascodeStack`` NMOS, two stacks
     - sinks 80 / 2 (10 fingers), cascodes 27 / 0.5 (4 fingers)
     - 23.6 uA a sink, 10.2 uA a cascode
   * - XSH
     - ``Cascode`` NMOS, gate on vgn
     - 10.8 / 0.5 (3 fingers)
     - 10.2 uA, between x and the diode-side cascode
   * - XTOP
     - ``CurrentMirror`` PMOS, ratio 4:4
     - 8.6 / 1.5 a unit
     - 10.2 uA a side
   * - XPS
     - ``CascodeStack`` PMOS, both devices diode-connected, upper device in its own N-well
     - lower 9.6 / 0.6 (2 fingers), upper 33 / 0.5 (6 fingers)
     - 5.6 uA
   * - XNS
     - ``CascodeStack`` NMOS, both devices diode-connected
     - lower 8.85 / 0.18 (3 fingers), upper 1.6 / 0.7
     - 6.5 uA
   * - XAB
     - ``PushPullPair`` wired as the floating pair between A and B
     - NMOS 4.91 / 0.4, PMOS 22.88 / 0.6 (4 fingers) in its own N-well on A
     - 3.2 uA in the NMOS and 7.0 uA in the PMOS
   * - XOUT
     - ``PushPullPair`` output stage
     - NMOS 5.86 / 0.18 (2 fingers), PMOS 88 / 0.4 (22 fingers)
     - 38.1 uA quiescent (28.2 uA at ss, -40 C and 51.3 uA at ff, 125 C)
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

The table is from ``signoff sim signoff/opamp_ab.toml loop psrr swing load_step drive startup
--schematic`` and ``signoff sim signoff/opamp_ab_routed.toml loop --schematic``, run on
2026-12-26 with the sizes above. Where a cell has two figures, the first is the schematic and
the second the schematic with the routing estimate. The estimate moves no DC figure. The gain
margin at rest is not a row of the locked specification, and the datasheet's gain-margin row
judges it at rest and under load (below).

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
     - 75.0
     - 18.24 / 18.07
     - 67.2 / 64.6
     - 10.91 / 9.69
     - 106.3
   * - tt
     - 27
     - 71.7
     - 15.62 / 15.45
     - 68.8 / 66.4
     - 11.38 / 10.25
     - 114.2
   * - tt
     - 125
     - 67.0
     - 12.91 / 12.76
     - 70.6 / 68.5
     - 11.92 / 10.87
     - 126.2
   * - ss, cap wcs
     - -40
     - 76.1
     - 16.64 / 16.51
     - 68.6 / 66.1
     - 10.58 / 9.51
     - 99.2
   * - ss, cap wcs
     - 27
     - 72.6
     - 14.19 / 14.05
     - 70.4 / 68.0
     - 11.20 / 10.18
     - 107.3
   * - ss, cap wcs
     - 125
     - 68.0
     - 11.68 / 11.56
     - 72.4 / 70.3
     - 11.87 / 10.89
     - 119.3
   * - ff, cap bcs
     - -40
     - 74.5
     - 20.14 / 19.92
     - 65.4 / 62.7
     - 11.29 / 9.92
     - 114.0
   * - ff, cap bcs
     - 27
     - 71.2
     - 17.32 / 17.10
     - 66.7 / 64.2
     - 11.59 / 10.36
     - 121.5
   * - ff, cap bcs
     - 125
     - 65.9
     - 14.47 / 14.27
     - 68.4 / 66.1
     - 11.99 / 10.86
     - 134.7

After extraction
----------------

The table is from ``signoff run signoff/opamp_ab.toml --only lock,drc,lvs,pex,lef,spec,rebuilt``
on 2026-12-26, which judges every row on the netlist that ``signoff`` extracts from the layout,
wiring capacitance included and wire resistance left out. Every row holds at the nine points but
``psrr_10k_1v08_loaded`` at ss with VDD at 1.08 V while OUT sinks (below, and
``doc/decisions.rst``). The gain margin is given at rest and, after the slash, the least with
50 or 100 uA sourced or sunk, and the slew rate at 1.2 V and, after the slash, at 1.08 V.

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
     - 75.0
     - 18.32
     - 66.3
     - 10.30 / 7.39
     - 106.3
     - 71.1
     - 0.054 / 1.153
     - 9.54 / 9.34
   * - tt
     - 27
     - 71.7
     - 15.67
     - 67.9
     - 10.76 / 7.99
     - 114.2
     - 70.3
     - 0.070 / 1.142
     - 9.78 / 9.59
   * - tt
     - 125
     - 67.0
     - 12.94
     - 69.9
     - 11.26 / 8.70
     - 126.2
     - 67.8
     - 0.105 / 1.119
     - 9.99 / 9.85
   * - ss, cap wcs
     - -40
     - 76.1
     - 16.71
     - 67.7
     - 10.07 / 7.48
     - 99.2
     - 70.0
     - 0.052 / 1.156
     - 8.57 / 8.33
   * - ss, cap wcs
     - 27
     - 72.6
     - 14.22
     - 69.6
     - 10.66 / 8.05
     - 107.3
     - 69.3
     - 0.068 / 1.146
     - 8.87 / 8.62
   * - ss, cap wcs
     - 125
     - 68.0
     - 11.69
     - 71.7
     - 11.30 / 8.78
     - 119.3
     - 67.5
     - 0.101 / 1.125
     - 9.07 / 8.90
   * - ff, cap bcs
     - -40
     - 74.5
     - 20.25
     - 64.4
     - 10.58 / 7.42
     - 114.0
     - 71.7
     - 0.056 / 1.151
     - 10.65 / 10.45
   * - ff, cap bcs
     - 27
     - 71.2
     - 17.38
     - 65.9
     - 10.87 / 7.99
     - 121.5
     - 70.7
     - 0.072 / 1.139
     - 10.86 / 10.67
   * - ff, cap bcs
     - 125
     - 65.9
     - 14.50
     - 67.6
     - 11.24 / 8.61
     - 134.7
     - 67.0
     - 0.109 / 1.110
     - 11.24 / 11.10


The worst figure of each row against the schematic's (``signoff sim --schematic`` of the runs
named above, 2026-12-26):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted
     - Schematic
     - Where, extracted
   * - ``gain``
     - 60 dB
     - 65.93 dB
     - 65.92 dB
     - ff, 125 C
   * - ``gbw``
     - 10 MHz
     - 11.69 MHz
     - 11.68 MHz
     - ss, 125 C
   * - ``phase_margin``
     - 55 deg
     - 64.4 deg
     - 65.4 deg
     - ff, -40 C
   * - ``phase_margin_loaded``
     - 55 deg
     - 65.0 deg
     - 65.9 deg
     - ff, -40 C, 50 uA sourced
   * - ``gain_margin``
     - 6 dB
     - 7.39 dB
     - 8.19 dB
     - tt, -40 C, 100 uA sourced
   * - ``gain_margin_supply``
     - 6 dB
     - 7.37 dB
     - 8.13 dB
     - ff, -40 C, 1.08 V, 100 uA sourced
   * - ``phase_margin_swing``
     - 55 deg
     - 64.1 deg
     - 65.1 deg
     - ff, -40 C, OUT at 0.15, 50 uA sourced
   * - ``gain_margin_swing``
     - 6 dB
     - 6.77 dB
     - 7.50 dB
     - tt, -40 C, OUT at 0.15, 100 uA sourced
   * - ``iq``
     - 150 uA
     - 134.7 uA
     - 134.7 uA
     - ff, 125 C
   * - ``psrr_10k``
     - 50 dB
     - 67.0 dB
     - 67.0 dB
     - ff, 125 C
   * - ``psrr_10k_1v08``
     - 50 dB
     - 54.5 dB
     - 54.5 dB
     - ss, -40 C, 1.08 V
   * - ``psrr_10k_loaded``
     - 50 dB
     - 59.0 dB
     - 59.0 dB
     - ff, 125 C, 100 uA sunk
   * - ``psrr_10k_1v08_loaded``
     - 50 dB
     - 45.21 dB
     - 45.21 dB
     - ss, -40 C, 1.08 V, 100 uA sunk
   * - ``swing_low``
     - 0.15 V
     - 0.109 V
     - 0.109 V
     - ff, 125 C
   * - ``swing_high``
     - 1.05 V
     - 1.110 V
     - 1.110 V
     - ff, 125 C
   * - ``slew``
     - 8 V/us
     - 8.57 V/us
     - 8.66 V/us
     - ss, -40 C
   * - ``slew_1v08``
     - 8 V/us
     - 8.33 V/us
     - 8.42 V/us
     - ss, -40 C, 1.08 V
   * - ``settle``
     - 300 ns
     - 72.0 ns
     - 62.0 ns
     - ss, 125 C
   * - ``droop``
     - 30 mV
     - 20.9 mV
     - 20.5 mV
     - ss, 125 C
   * - ``sink``
     - 560 uA
     - 598.6 uA
     - 598.6 uA
     - ss, 125 C, 1.08 V
   * - ``source``
     - 1340 uA
     - 1352.5 uA
     - 1352.5 uA
     - ss, 125 C, 1.08 V
   * - ``startup``
     - 5 us
     - 0.95 us
     - 0.95 us
     - ss, 27 C, 1.08 V
   * - ``startup_bias``
     - 2 us
     - 0.19 us
     - 0.18 us
     - ss, -40 C, 1.08 V

The offset sigma over 30 samples at tt, 27 C is 1.23 mV extracted, against the stretch row's
4 mV.

Sign-off extracts capacitance only, so the DC rows (gain, Iq, swing, drive) don't move. The
extracted node capacitances are in ``doc/layout.rst``. The least gain margin under load falls by
0.80 dB, to 7.39 dB at tt, -40 C with 100 uA sourced, and across the output range by 0.73 dB, to
6.77 dB with OUT at 0.15 V at the same point. The phase margin at rest falls by 0.8 to 1.3 deg at
the nine points, and GBW moves by less than 1 %. The slew rate falls by about 1 %, and
``slew_1v08`` holds at 8.33 V/us at ss, -40 C, where the block before the bias repair read
7.66 V/us. The settling time grows to 72.0 ns at worst at ss, 125 C (62.0 ns at worst on the
schematic), because the loop is a little less damped, as the gain margin shows.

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

With 100 uA sourced at ss, -40 C, the gain margin is 8.24 dB on the schematic, 7.40 dB with
the estimate and 7.48 dB on the extracted block (the runs named above, 2026-12-26). At this
point the estimate is 0.08 dB more pessimistic than the extraction.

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
     - 24.42 / 75.3
     - 28.59 / 73.9
     - 10.91
     - 8.30 / 68.9
     - 8.19 / 73.0
   * - tt
     - 27
     - 25.20 / 76.3
     - 30.24 / 74.4
     - 11.38
     - 9.06 / 70.6
     - 8.81 / 74.3
   * - tt
     - 125
     - 26.57 / 77.2
     - 20.18 / 74.7
     - 11.92
     - 9.95 / 72.6
     - 9.57 / 75.8
   * - ss, cap wcs
     - -40
     - 25.27 / 76.8
     - 28.99 / 75.6
     - 10.58
     - 8.19 / 71.6
     - 8.24 / 75.8
   * - ss, cap wcs
     - 27
     - 25.54 / 77.9
     - 30.41 / 76.2
     - 11.20
     - 8.93 / 73.0
     - 8.83 / 76.8
   * - ss, cap wcs
     - 125
     - 26.64 / 78.8
     - 20.90 / 76.6
     - 11.87
     - 9.88 / 74.8
     - 9.60 / 78.1
   * - ff, cap bcs
     - -40
     - 24.06 / 73.4
     - 28.25 / 71.8
     - 11.29
     - 8.53 / 65.9
     - 8.25 / 69.8
   * - ff, cap bcs
     - 27
     - 24.98 / 74.4
     - 30.03 / 72.2
     - 11.59
     - 9.23 / 67.8
     - 8.86 / 71.3
   * - ff, cap bcs
     - 125
     - 26.53 / 75.2
     - 19.74 / 72.4
     - 11.99
     - 10.03 / 69.7
     - 9.53 / 72.8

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
     - 24.80 / 73.4
     - 18.63 / 71.7
     - 9.69
     - 7.48 / 66.8
     - 7.34 / 71.4
   * - tt
     - 27
     - 25.45 / 74.4
     - 17.67 / 72.2
     - 10.25
     - 8.22 / 68.6
     - 7.97 / 72.7
   * - tt
     - 125
     - 26.63 / 75.3
     - 16.25 / 72.6
     - 10.87
     - 9.11 / 70.8
     - 8.72 / 74.3
   * - ss, cap wcs
     - -40
     - 25.64 / 74.9
     - 18.92 / 73.5
     - 9.51
     - 7.41 / 69.7
     - 7.40 / 74.4
   * - ss, cap wcs
     - 27
     - 25.83 / 76.1
     - 18.21 / 74.1
     - 10.18
     - 8.15 / 71.2
     - 8.01 / 75.4
   * - ss, cap wcs
     - 125
     - 26.77 / 77.1
     - 16.83 / 74.6
     - 10.89
     - 9.08 / 73.1
     - 8.78 / 76.8
   * - ff, cap bcs
     - -40
     - 24.39 / 71.3
     - 18.47 / 69.4
     - 9.92
     - 7.64 / 63.6
     - 7.35 / 68.0
   * - ff, cap bcs
     - 27
     - 25.17 / 72.4
     - 17.29 / 69.9
     - 10.36
     - 8.34 / 65.7
     - 7.97 / 69.6
   * - ff, cap bcs
     - 125
     - 26.47 / 73.2
     - 15.79 / 70.2
     - 10.86
     - 9.15 / 67.8
     - 8.65 / 71.2

Before the output-stage repair the gain margin fell to 3.85 dB with 100 uA sourced at ss, -40 C
(2.77 dB with the estimate), while the phase margin rose. The direct Miller array on node A now
holds the output PMOS's local loop while it carries the load (``doc/decisions.rst``), and the
least gain margin under load is 8.19 dB (7.34 dB with the estimate), at tt, -40 C with 100 uA
sourced. The least phase margin under load is 65.9 deg (63.6 deg with the estimate), at ff,
-40 C with 50 uA sourced. The ``gain_margin_supply`` row judges the same loads at 1.08 and
1.32 V, where the least gain margin is 8.13 dB on the schematic and 7.33 dB with the estimate.
Across the output range (``gain_margin_swing``, OUT at 0.15 V and at VDD - 0.15 V) the least
gain margin is 7.50 dB on the schematic and 6.66 dB with the estimate, at tt, -40 C with OUT at
0.15 V and 100 uA sourced (ss, -40 C with 50 uA sourced on the schematic).

From the rated load to the peak drive
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The runs of this subsection were made on the design before the bias repair and were not
repeated on the present sizes, whose least gain margin at 100 uA is within 0.1 dB of that
design's. The peak drive rows offer 1340 uA sourced and 560 uA sunk, but only with the inputs
overdriven, so the follower's loop was also run with DC loads beyond the rated 100 uA, up to those figures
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

The offset bench in the sign-off run named above gave a standard deviation of 1.23 mV over 30
fixed-seed mismatch samples at tt, 27 C on the extracted block, against the stretch row's 4 mV.

Design targets
--------------

The schematic was sized to targets tighter than the locked rows, so that extraction can take
some margin. The table gives the worst figure at the nine points on the schematic and with the
routing estimate, from the runs named above, and every target holds.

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
     - 67.0 dB at ff, 125 C
     - ROUTED_PSRR
   * - swing_low
     - at most 0.15 V
     - at most 0.13 V
     - 0.109 V at ff, 125 C
     - ROUTED_LOW
   * - swing_high
     - at least 1.05 V
     - at least 1.07 V
     - 1.110 V at ff, 125 C
     - ROUTED_HIGH
   * - DC gain
     - at least 60 dB
     - at least 63 dB
     - 65.9 dB at ff, 125 C
     - 65.9 dB
   * - GBW
     - at least 10 MHz
     - at least 11 MHz
     - 11.68 MHz at ss, 125 C
     - 11.56 MHz
   * - Phase margin at rest
     - at least 55 deg
     - at least 60 deg
     - 65.4 deg at ff, -40 C
     - 62.7 deg
   * - Gain margin at rest
     - (no row)
     - at least 7 dB
     - 10.58 dB at ss, -40 C
     - 9.51 dB at ss, -40 C
   * - Iq
     - at most 150 uA
     - at most 142 uA
     - 134.7 uA at ff, 125 C
     - 134.7 uA
   * - Headroom
     - (no row)
     - at least 50 mV for every judged device in every state of ``rapt opcheck``
     - 51.0 mV, the output-side fold sink at ff, 125 C while sourcing
     - (a DC figure)

Iq has 7.3 uA to spare against its target at ff, 125 C at 1.2 V. The target is what keeps the
locked row under mismatch at the top of the logic supply, where the crossings study's 30
fixed-seed samples at ff, cap bcs, 125 C and 1.32 V draw 145.5 uA at most on the schematic
(139.9 uA nominal, ``doc/crossings.rst``). The specification's own mismatch run is at tt only.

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
     - 65.9 dB at ff, 125 C
     - 5.9 dB
   * - GBW
     - at least 10 MHz
     - 11.6 MHz at ss, 125 C, cap wcs
     - 11.68 MHz at ss, 125 C, cap wcs
     - 17 %
   * - Phase margin
     - at least 55 deg
     - 56 deg at ff, -40 C, cap bcs
     - 65.4 deg at ff, -40 C, cap bcs
     - 10.4 deg
   * - Iq
     - at most 150 uA
     - 135 uA at ff, -40 C
     - 134.7 uA at ff, 125 C
     - 15.3 uA

GBW is budgeted at the loop gain's unity crossing, which the row measures. The DC gain is lower
than the plan's estimate because the output NMOS is short (0.18 um) and its output
conductance is high. The longer top mirror (1.5 um) makes up part of that in the first stage.

The gain margin at rest is 10.58 to 11.99 dB on the schematic. The loop's phase reaches
-180 deg between 43 and 62 MHz at rest, beyond the non-dominant pair of the cascoded Miller
loop, where the phase falls steeply, so the loop is better described by its gain margin than by
its phase margin.

Iq is highest at ff, 125 C, where the output stage carries 51.3 uA and the PMOS bias currents
are highest.

Supply rejection
----------------

The ``psrr`` bench gave these figures at the nine points in the runs named above. The Fourier
and AC figures at 10 kHz agree within 0.2 dB everywhere. At 1.08 V the ``psrr_10k_1v08`` row
reads 54.5 dB at worst (ss, -40 C), against 53.1 dB before the bias repair and 45.3 dB on the
first repair with the tail source in triode (``doc/crossings.rst``). The bias repair raised the
10 kHz figure at 1.2 V by 7 to 12 dB, because the PMOS bias currents, the tail's among them, no
longer follow VDD through the feed of the PMOS bias diode (``doc/decisions.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 kHz at -40, 27, 125 C (dB)
     - 1 MHz at -40, 27, 125 C (dB)
   * - tt
     - 71.1, 70.3, 67.8
     - 40.3, 38.9, 37.2
   * - ss, cap wcs
     - 70.0, 69.3, 67.5
     - 39.4, 38.0, 36.3
   * - ff, cap bcs
     - 71.7, 70.7, 67.0
     - 41.3, 39.9, 38.3

With a DC load on OUT the figure falls while OUT sinks and rises while it sources. The table
gives the 10 kHz figure with 100 and 50 uA sunk, at 1.2 V and at 1.08 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 uA sunk, 1.2 V
     - 50 uA sunk, 1.2 V
     - 100 uA sunk, 1.08 V
     - 50 uA sunk, 1.08 V
   * - tt
     - 63.6, 62.4, 59.7
     - 64.9, 63.9, 61.3
     - 56.8, 56.8, 55.6
     - 58.5, 58.2, 57.1
   * - ss, cap wcs
     - 61.9, 61.2, 59.3
     - 63.6, 62.7, 60.9
     - **45.2**, **48.6**, 52.1
     - **48.7**, 51.0, 53.7
   * - ff, cap bcs
     - 64.6, 63.2, 59.0
     - 66.0, 64.7, 60.7
     - 60.3, 59.5, 55.9
     - 61.5, 60.9, 57.5

Each cell gives -40, 27 and 125 C. The three figures in bold miss ``psrr_10k_1v08_loaded``. At
ss, -40 C and 1.08 V the floating class-AB PMOS is in triode while OUT sinks 100 uA (-77.5 mV of
headroom, below), so node a follows node b rather than VDD, and the top mirror's output sees the
ripple across its drain. ``doc/decisions.rst`` gives the mechanism, the attempts and why the row
is out of reach of this topology. Sourced loads leave 65.2 dB or more.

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
  them take more current as they rise, the one under pb through its cascode, which passes on
  only its gds over its gm. So the tail current grows a little, which lowers the current of the
  top mirror's diode and lets x rise by 1 + (dI_tail / dVDD) / (2 gm_diode), and vgp falls
  behind VDD by the stack's 1 / gm over the feeding source's gds.
* a follows vgp, less the growth of the floating PMOS's VDS.
* The top mirror's output gives (gm_out - gm_diode) (1 - dx) + gds_out (1 - da) - gds_diode
  (1 - dx) more current, per volt of VDD.
* f1 moves by x through the shield and the cascode (gds / (gm + gmb) each), plus vgn through
  the cascode; f2 moves by b through the output-side cascode; the sinks' gds turn the
  difference into current.
* dVout/dVDD is minus the sum of both currents over gm1.

At tt, 27 C (``python3 -m rapt.cli analyse opamp_ab --corner tt --temp 27``, run on
2026-12-26) the estimate is -0.249 mV/V against -0.305 mV/V from the DC run, 0.82 times. The
mirror term is 81.2 nA/V and the fold-node term -27.1 nA/V, so the top mirror's VSD mismatch is
still what remains. Before the bias repair the estimate was -0.637 mV/V against -0.717 mV/V,
with a mirror term of 124.9 nA/V, and its first line took the full gds of the source under pb.
The comparison is judged within 1.5 times either way, and ``tests/test_supply.py`` holds it.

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
     - 0.054, 0.070, 0.105
     - 1.153, 1.142, 1.119
     - 13.7, 15.9, 18.9
     - 55, 50, 55
     - 9.7, 10.0, 10.2
     - 1169, 1002, 772
     - 2346, 2004, 1690
   * - ss, cap wcs
     - -40, 27, 125
     - 0.052, 0.068, 0.101
     - 1.156, 1.146, 1.125
     - 15.2, 17.6, 20.5
     - 57, 62, 56
     - 8.7, 9.0, 9.3
     - 1069, 922, 716
     - 2237, 1887, 1573
   * - ff, cap bcs
     - -40, 27, 125
     - 0.056, 0.072, 0.109
     - 1.151, 1.139, 1.110
     - 12.1, 14.3, 17.3
     - 45, 49, 53
     - 10.8, 11.1, 11.5
     - 1226, 1041, 801
     - 2522, 2176, 1850

The slew rate is the tail current over the sum of both Miller arrays. It is least at ss, -40 C,
on the rising step, 8.66 V/us on the schematic and 8.49 V/us with the estimate. At 1.08 V the
``slew_1v08`` row reads 8.42 V/us there (8.23 V/us with the estimate), where the step's top lies
near the end of the input range (``doc/decisions.rst``). Before the bias repair that row missed
at 7.82 V/us, because the tail current at ss ran lowest of the corners. With the estimate (the
``swing`` and ``load_step`` benches of ``signoff/opamp_ab_routed.toml``, 2026-12-26), settling
takes at most 72.7 ns and the droop is at most 22.6 mV.

In the first sizing the output NMOS (4 / 0.5 um) limited the low swing at 125 C. At 0.22 V out
it carried the 43 uA load and 16 to 30 uA of the output PMOS's current in triode, and the
second stage's gain fell below what a 1 % error needs. The output NMOS is now 5.86 / 0.18 um,
whose saturation voltage is lower at the same current. The short channel's higher threshold
keeps node B at rest high enough for the output-side fold cascode at ff, 125 C, where a wide
device at 0.5 um would have put that cascode in triode.

The output stage sinks 716 uA at 0.15 V and sources 1573 uA at 1.05 V at its weakest point at
1.2 V (ss, 125 C). At 1.08 V the same point gives 598.6 uA and 1352.5 uA at VDD - 0.15 V, the
least of the nine points at both supplies (the runs named above). The peak drive rows were set
on the design before the bias repair from its least figures, 563.1 and 1346.0 uA, rounded down to
10 uA: at least 560 uA sunk and 1340 uA sourced, judged at 1.08 and 1.2 V, and they hold only
while the inputs are overdriven. The wider output NMOS of the repair raised the sink figure by
6 %. The output current budget of finding R11, 45 uA into the 10 kOhm load and 40 uA to slew
5 pF at 8 V/us, is far below them. ``tests/test_drive.py`` compares the bench with C dV/dt of a
1 nF load that slews through the same voltages, within 10 % at tt, 27 C and at ss, 125 C.

Hand analysis
-------------

``rapt analyse opamp_ab`` takes gm, gds and the gate capacitances from an ngspice ``.op`` of the
follower, applies ``two_stage`` and compares the result with an ``.ac`` run of the same
follower. Its Miller capacitance is the sum of both arrays, because node A follows node B
through the floating pair near f0. At tt, 27 C (``python3 -m rapt.cli analyse opamp_ab
--corner tt --temp 27``, run on 2026-12-26) the hand DC gain is 3802 against 3838 simulated
(0.9 % low) and the hand unity-gain frequency is 15.96 MHz against 15.61 MHz (2.2 % high). The
model lumps nodes A and B into one node, but the floating class-AB pair keeps them apart near
f0, so its phase margin (23.2 deg against 68.8 deg) and its gain at f0 read far off. These two figures are printed and not
judged on the op-amp, and the test that would hold them is kept as a listed miss.

Headroom
--------

``rapt opcheck`` runs the follower at the nine points at rest, sourcing 50 uA and sinking
50 uA, and takes each device's margin as its VDS less its knee. The knee is the VDS at which
the output conductance has doubled from its saturated value, where the saturated value at
each VDS comes from a straight line fitted to 1/gds between 0.5 and 0.9 V (see
``doc/decisions.rst``). Diode-connected devices, dummies and the triode device of the cascode
bias are not judged. The run below is ``python3 -m rapt.cli opcheck`` on 2026-12-26, and it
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
     - 57.5, 58.4, 61.8 mV (sink)
     - 57.0, 57.8, 60.9 mV (sink)
     - 57.5, 58.3, 61.6 mV (sink)
   * - ss, cap wcs
     - -40, 27, 125
     - 61.3, 62.8, 66.8 mV (sink)
     - 60.7, 62.1, 65.9 mV (sink)
     - 51.7 mV (floating PMOS), 62.7, 66.7 mV (sink)
   * - ff, cap bcs
     - -40, 27, 125
     - 53.2, 53.5, 51.9 mV (sink)
     - 52.8, 53.0, 51.0 mV (sink)
     - 53.1, 53.5, 51.7 mV (sink)

While the output sinks, the floating class-AB PMOS (``xab.xp``) carries the whole floating
current, and its VDS is A - B. At ss, -40 C it keeps 51.7 mV over its knee. The fold sinks are
the tightest devices at ff, where the bias repair's sizes put node b at the least that keeps both
the sinks and the output-side cascodes over the target (``doc/decisions.rst``). The tail source
keeps 50 mV or more at 1.2 V.

At 100 uA and at 1.08 V
^^^^^^^^^^^^^^^^^^^^^^^

The same command with ``--load-ua 100``, with ``--vdd 1.08``, and with both (2026-12-26) misses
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
     - 9.8 mV (ss, -40 C)
   * - 1.2 V, 100 uA
     - output-side fold cascode ``xfc.xu2`` and sink ``xfc.xl2``
     - ff, 125 C, sourcing
     - 39.1 and 49.9 mV
   * - 1.08 V, 50 uA
     - tail source (the 21 tail devices of ``xpb``)
     - every state at tt and ss
     - -26.9 mV (ss, 27 C)
   * - 1.08 V, 50 uA
     - floating PMOS ``xab.xp``
     - 7 states at ss and at tt, -40 C
     - -44.2 mV (ss, -40 C, sinking)
   * - 1.08 V, 50 uA
     - shield ``xsh``, PMOS bias diode and feed of the NMOS class-AB stack (``xpb``), floating
       NMOS ``xab.xn``, output-side cascode ``xfc.xu2``
     - ss, -40 C; ff, 125 C sourcing
     - 12.9, 20.2, 30.6 and 44.2 mV
   * - 1.08 V, 100 uA
     - floating PMOS ``xab.xp``
     - 11 states at ss and tt
     - -77.5 mV (ss, -40 C, sinking)
   * - 1.08 V, 100 uA
     - tail source, floating NMOS, shield, output-side cascode
     - as at 50 uA
     - -27.0, 3.2, 12.8 and 31.7 mV

These targets are missed and listed in ``signoff/pending``. Every row holds at 1.08 V except
``psrr_10k_1v08_loaded`` at ss while sinking, because a device a few tens of mV into its knee at
DC still gives the gain that the loop needs at those points. The floating PMOS and the
output-side cascode share node b, whose window is narrower than the output NMOS's spread of VGS
between those states (``doc/decisions.rst``). The attempts, each run with ``rapt opcheck`` at
1.2 V and 100 uA on an earlier candidate of the output-stage repair (a 32 / 0.5 um pair at 16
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
the slow PMOS pair needs most of the rest of the supply. The bias repair raised the tail current
at ss by about 5 %, which takes the tail source 26.9 mV into triode at ss, 27 C, against 22.1 mV
before the repair.

Circuit faults on the schematic
-------------------------------

Each patch in ``tests/faults`` for the op-amp was applied to a copy of the project, and every
bench of ``signoff/opamp_ab.toml`` that its header names was run on the copy's schematic at the
nine points (``python3 -m rapt.cli build --out build``, then ``signoff sim signoff/opamp_ab.toml
... --schematic -j 3``, 2026-12-26, on the repaired design). Each patch's header gives the
command and the figures.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row meant to catch it
     - Figures at the nine points (unpatched)
     - Caught
   * - Both floating class-AB devices widened 8 times
     - iq
     - Iq 171.0 to 251.3 uA (99.2 to 134.7 uA)
     - yes, at every point
   * - Cascoded Miller array (XCC) opened, XCA kept
     - phase_margin
     - phase margin 10.0 to 14.7 deg (65.4 to 72.4 deg), and under 55 deg at every loaded point
     - yes, at every point
   * - Output NMOS halved
     - sink
     - sink 299.3 to 613.2 uA against 560 uA (598.6 to 1226.3 uA); gain 66.5 to 76.4 dB (65.9 to
       76.1 dB); swing_low 0.069 to 0.136 V (0.052 to 0.109 V)
     - yes, at 16 of the sink row's 18 points

With XCC open, the direct array alone keeps the phase margin positive. The gain margin at rest
stays above 6 dB, and the phase-margin rows are the ones that catch the fault everywhere.

The halved output NMOS raises the gain, as finding R4 expected, and halves what OUT sinks, so
the peak drive row catches it everywhere but at tt and ff, -40 C and 1.2 V. It also takes
``psrr_10k_1v08_loaded`` to 41.37 dB (45.21 dB unpatched). No other row fails: its least gain
margin under load is 6.85 dB (8.19 dB unpatched), at -40 C with OUT sourcing.

Each of the three has ``[[fault]]`` entries in ``signoff/opamp_ab.toml``, run on the extracted
layout of its patched copy (``signoff run signoff/opamp_ab.toml``, 2026-12-26). The widened
class-AB pair fails iq at every point (171.0 to 251.3 uA), the opened array fails phase_margin at
every point (6.8 to 11.9 deg), and the halved output NMOS fails the sink row at 16 of its 18
points (299.3 to 613.2 uA). Its entries on swing_low (0.136 V at worst) and gain (66.54 dB at
worst, 65.93 dB unpatched) stay uncaught and are listed in ``signoff/pending``.
``doc/layout.rst`` records that each patched copy
is clean in DRC and LVS against its own schematic.

Survivors of the random draw
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The tables of this subsection are from the design before the bias repair. On the repaired design
the loop bench, and for the three shield patches the psrr bench at rest, was rerun on each
patched copy (2026-12-26), and every survivor below still fails no row of those benches;
``draw_miller_direct_half``, ``draw_shield_bypassed`` and ``draw_nstack_lower_shorted`` are
still caught. Each patch's header gives the new figures, and ``signoff/pending`` lists the
survivors with them. The other benches and the edited extracted netlists were not rerun.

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
lists the seven survivors as ``rapt:draw:NAME`` with their figures on the design after the bias
repair. The design is not made weaker to catch them.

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
