Sizing of opamp_ab
==================

``opamp_ab`` is a two-stage op-amp with a PMOS input pair folded into NMOS cascodes, a PMOS
mirror at the top, a Monticelli class-AB control between the output gates (nodes A and B) and
two Miller arrays: a cascoded array from OUT to the output-side fold node and a direct array
from OUT to the output PMOS gate (node A). The diode side of the fold has a second NMOS
cascode, the shield, between the top mirror's diode (node x) and the fold cascode. This page
gives the sizes, the currents, and the simulated figures at the nine corner points, each with
the run that made it. The op-amp is sized at schematic level. Its layout is not drawn yet, so
no figure here is after extraction. Where a figure is given "with the estimate", the run had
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
     - ``CurrentMirror`` PMOS, ratios 5:22:5:5
     - 7.13 / 1 a unit
     - 29.2 uA tail, 6.8 uA to the NMOS class-AB stack, 7.0 uA to the cascode bias
   * - XCB
     - ``CascodeStack`` NMOS, both gates on the top drain
     - lower 1.5 / 0.7, upper 5.25 / 0.5
     - 7.0 uA; the lower device runs in triode and sets the sinks' drain voltage
   * - XIN
     - ``DiffPair`` PMOS, 4 fingers a side
     - 17.6 / 0.5 a side
     - 14.6 uA a side, N-well on the common source
   * - XFC
     - ``CascodeStack`` NMOS, two stacks
     - sinks 80 / 2 (10 fingers), cascodes 27 / 0.5 (4 fingers)
     - 23.7 uA a sink, 9.1 uA a cascode
   * - XSH
     - ``Cascode`` NMOS, gate on vgn
     - 10.8 / 0.5 (3 fingers)
     - 9.1 uA, between x and the diode-side cascode
   * - XTOP
     - ``CurrentMirror`` PMOS, ratio 4:4
     - 8.6 / 1.5 a unit
     - 9.1 uA a side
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
     - 2.6 uA in the NMOS and 6.5 uA in the PMOS
   * - XOUT
     - ``PushPullPair`` output stage
     - NMOS 5.58 / 0.18 (2 fingers), PMOS 88 / 0.4 (22 fingers)
     - 40.7 uA quiescent (28.1 uA at ss, -40 C and 57.6 uA at ff, 125 C)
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
     - 75.8
     - 19.25 / 19.11
     - 65.9 / 63.0
     - 10.78 / 9.35
     - 110.7
   * - tt
     - 27
     - 72.6
     - 16.64 / 16.48
     - 67.2 / 64.5
     - 11.11 / 9.83
     - 119.2
   * - tt
     - 125
     - 68.3
     - 13.97 / 13.82
     - 68.8 / 66.3
     - 11.48 / 10.31
     - 132.6
   * - ss, cap wcs
     - -40
     - 76.5
     - 17.12 / 17.00
     - 68.0 / 65.2
     - 10.45 / 9.25
     - 100.3
   * - ss, cap wcs
     - 27
     - 73.1
     - 14.75 / 14.63
     - 69.5 / 66.9
     - 10.99 / 9.85
     - 109.2
   * - ss, cap wcs
     - 125
     - 68.8
     - 12.37 / 12.25
     - 71.1 / 68.8
     - 11.52 / 10.45
     - 122.7
   * - ff, cap bcs
     - -40
     - 75.7
     - 21.72 / 21.53
     - 63.3 / 60.2
     - 11.19 / 9.52
     - 122.3
   * - ff, cap bcs
     - 27
     - 72.6
     - 18.82 / 18.62
     - 64.4 / 61.6
     - 11.29 / 9.84
     - 130.1
   * - ff, cap bcs
     - 125
     - 67.8
     - 15.94 / 15.75
     - 65.9 / 63.3
     - 11.47 / 10.20
     - 144.5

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
     - 23.52 / 73.8
     - 27.24 / 72.6
     - 10.78
     - 7.64 / 66.2
     - 7.46 / 70.7
   * - tt
     - 27
     - 24.16 / 74.8
     - 28.71 / 73.0
     - 11.11
     - 8.39 / 68.1
     - 8.10 / 72.0
   * - tt
     - 125
     - 25.35 / 75.5
     - 22.41 / 73.1
     - 11.48
     - 9.28 / 70.2
     - 8.85 / 73.5
   * - ss, cap wcs
     - -40
     - 25.10 / 76.0
     - 28.22 / 75.1
     - 10.45
     - 7.67 / 70.3
     - 7.72 / 74.8
   * - ss, cap wcs
     - 27
     - 25.00 / 77.0
     - 29.29 / 75.5
     - 10.99
     - 8.37 / 71.5
     - 8.26 / 75.7
   * - ss, cap wcs
     - 125
     - 25.72 / 77.7
     - 31.11 / 75.7
     - 11.52
     - 9.28 / 73.1
     - 8.98 / 76.7
   * - ff, cap bcs
     - -40
     - 22.61 / 71.1
     - 26.34 / 69.6
     - 11.19
     - 7.75 / 62.0
     - 7.33 / 65.9
   * - ff, cap bcs
     - 27
     - 23.52 / 72.1
     - 28.11 / 70.0
     - 11.29
     - 8.49 / 64.3
     - 8.01 / 67.8
   * - ff, cap bcs
     - 125
     - 25.05 / 72.9
     - 21.50 / 70.1
     - 11.47
     - 9.30 / 66.6
     - 8.73 / 69.6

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
     - 23.75 / 71.8
     - 18.96 / 70.2
     - 9.35
     - 6.76 / 63.7
     - 6.59 / 68.7
   * - tt
     - 27
     - 24.27 / 72.7
     - 17.93 / 70.7
     - 9.83
     - 7.52 / 65.8
     - 7.21 / 70.1
   * - tt
     - 125
     - 25.25 / 73.5
     - 16.13 / 70.8
     - 10.31
     - 8.39 / 68.0
     - 7.96 / 71.7
   * - ss, cap wcs
     - -40
     - 25.37 / 74.1
     - 19.13 / 72.8
     - 9.25
     - 6.87 / 68.1
     - 6.88 / 73.2
   * - ss, cap wcs
     - 27
     - 25.19 / 75.1
     - 18.57 / 73.4
     - 9.85
     - 7.57 / 69.5
     - 7.43 / 74.1
   * - ss, cap wcs
     - 125
     - 25.76 / 75.9
     - 16.91 / 73.6
     - 10.45
     - 8.46 / 71.2
     - 8.13 / 75.1
   * - ff, cap bcs
     - -40
     - 22.74 / 68.9
     - 19.23 / 67.1
     - 9.52
     - 6.76 / 59.1
     - 6.39 / 63.5
   * - ff, cap bcs
     - 27
     - 23.51 / 69.9
     - 17.50 / 67.5
     - 9.84
     - 7.52 / 61.7
     - 7.07 / 65.6
   * - ff, cap bcs
     - 125
     - 24.80 / 70.6
     - 15.47 / 67.6
     - 10.20
     - 8.34 / 64.2
     - 7.81 / 67.5

Before the repair the gain margin fell to 3.85 dB with 100 uA sourced at ss, -40 C (2.77 dB with
the estimate), while the phase margin rose. The direct Miller array on node A now holds the
output PMOS's local loop while it carries the load (``doc/decisions.rst``), and the least gain
margin under load is 7.33 dB (6.39 dB with the estimate), at ff, -40 C with 100 uA sourced. The
least phase margin under load is 62.0 deg (59.1 deg with the estimate), at ff, -40 C with 50 uA
sourced. The ``gain_margin_supply`` row judges the same loads at 1.08 and 1.32 V, where the least
gain margin is 7.31 dB on the schematic and 6.30 dB with the estimate (ff, -40 C, 1.32 V,
100 uA sourced).

The offset bench (``signoff sim signoff/opamp_ab.toml offset --schematic --samples 30``, run on
2026-12-25) gave a standard deviation of 1.24 mV over 30 fixed-seed mismatch samples at tt,
against the stretch row's 4 mV, with single samples from -2.15 to 3.07 mV. The input pair is half
its former length, so its gate area is half, and the deviation was 1.14 mV before.

Design targets
--------------

The schematic was sized to targets tighter than the locked rows, so that extraction can take
some margin. The table gives the worst figure at the nine points on the schematic and with the
routing estimate. Two targets are missed, and the reasons follow the table.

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
     - 61.4 dB at ss, 125 C
     - 61.4 dB
   * - swing_low
     - at most 0.15 V
     - at most 0.13 V
     - 0.106 V at ff, 125 C
     - 0.106 V
   * - swing_high
     - at least 1.05 V
     - at least 1.07 V
     - 1.119 V at ff, 125 C
     - 1.119 V
   * - DC gain
     - at least 60 dB
     - at least 63 dB
     - 67.8 dB at ff, 125 C
     - 67.8 dB
   * - GBW
     - at least 10 MHz
     - at least 11 MHz
     - 12.37 MHz at ss, 125 C
     - 12.25 MHz
   * - Phase margin at rest
     - at least 55 deg
     - at least 60 deg
     - 63.3 deg at ff, -40 C
     - 60.2 deg
   * - Gain margin at rest
     - (no row)
     - at least 7 dB
     - 10.45 dB at ss, -40 C
     - 9.25 dB at ss, -40 C
   * - Iq
     - at most 150 uA
     - at most 142 uA
     - **144.5 uA at ff, 125 C (missed)**
     - 144.5 uA
   * - Headroom
     - (no row)
     - at least 50 mV for every judged device in every state of ``rapt opcheck``
     - **43.6 mV (missed), the floating class-AB PMOS at ss, -40 C while sinking 50 uA**
     - (a DC figure)

The targets conflict through the tail current. At 20 tail devices every target held (Iq
139.8 uA, headroom 52.0 mV, phase margin 62.1 deg with the estimate), but the slew row then
missed at ss, -40 C, cap wcs and 1.08 V (7.82 V/us, and 7.60 V/us with the estimate), where the
block shares its supply with the logic (``doc/decisions.rst``). The design keeps every row at
every crossing and misses the two targets instead. These attempts, each run with the benches
above at the nine points (the slew at 1.08 V too) in a scratch script, reached no better
balance:

.. list-table::
   :header-rows: 1

   * - Attempt on the 22-device tail
     - Iq (uA)
     - Headroom (mV)
     - Phase margin at rest with the estimate (deg)
     - Slew at 1.08 V with the estimate (V/us)
   * - As built
     - 144.5
     - 43.6
     - 60.2
     - 8.19
   * - PMOS stack's upper device at 36.3 / 0.5 um (6 fingers)
     - 142.7
     - 47.8
     - 59.4
     - 8.19
   * - Cascode bias at 4 units (1.2 / 0.7 and 4.2 / 0.5 um)
     - 143.0
     - 44.1
     - 60.5
     - 8.18
   * - Floating PMOS at 22.88 / 0.8 um
     - 139.7
     - 55.1
     - 57.5
     - 8.20
   * - Floating PMOS at 17.16 / 0.6 um (3 fingers), stack's upper device at 24.75 / 0.5 um
     - 143.3
     - 45.9
     - 59.6
     - 8.20
   * - Floating PMOS at 22.88 / 0.7 um, stack's upper device at 29.7 / 0.5 um
     - 143.8
     - 44.7
     - 59.7
     - 8.20

Iq does not move with extraction, because sign-off extracts capacitance only. The locked row
keeps 5.5 uA at ff, 125 C, and the Monte Carlo run of the specification is at tt, where Iq is
115.4 uA.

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
     - 67.8 dB at ff, 125 C
     - 7.8 dB
   * - GBW
     - at least 10 MHz
     - 11.6 MHz at ss, 125 C, cap wcs
     - 12.37 MHz at ss, 125 C, cap wcs
     - 24 %
   * - Phase margin
     - at least 55 deg
     - 56 deg at ff, -40 C, cap bcs
     - 63.3 deg at ff, -40 C, cap bcs
     - 8.3 deg
   * - Iq
     - at most 150 uA
     - 135 uA at ff, -40 C
     - 144.5 uA at ff, 125 C
     - 5.5 uA

GBW is budgeted at the loop gain's unity crossing, which the row measures. The DC gain is lower
than the plan's estimate because the output NMOS is short (0.18 um) and its output
conductance is high. The longer top mirror (1.5 um) makes up part of that in the first stage.

The gain margin at rest is 10.45 to 11.52 dB on the schematic. The loop's phase reaches
-180 deg between 43 and 63 MHz at rest, beyond the non-dominant pair of the cascoded Miller
loop, where the phase falls steeply, so the loop is better described by its gain margin than by
its phase margin.

Iq is highest at ff, 125 C, where the output stage carries 57.6 uA and the PMOS bias currents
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
     - 65.8, 64.4, 61.8
     - 40.0, 38.6, 36.9
   * - ss, cap wcs
     - 64.6, 63.4, 61.4
     - 38.8, 37.4, 35.8
   * - ff, cap bcs
     - 66.8, 65.1, 61.6
     - 41.3, 39.9, 38.3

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
diode-side cascode's drain, gave 49.0 dB at worst (ss, 125 C) against 61.4 dB, and 46.3 dB
against 53.1 dB at 1.08 V, on the same bench (``signoff sim`` of the ``psrr``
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
2026-12-25) the estimate is -0.547 mV/V against -0.603 mV/V from the DC run, 0.91 times. The
mirror term is 113.1 nA/V and the fold-node term 12.6 nA/V, so the estimate confirms that the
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
     - 0.054, 0.070, 0.103
     - 1.157, 1.146, 1.125
     - 13.4, 15.6, 18.4
     - 58, 62, 58
     - 10.0, 10.5, 11.2
     - 1110, 951, 737
     - 2346, 2004, 1694
   * - ss, cap wcs
     - -40, 27, 125
     - 0.053, 0.068, 0.100
     - 1.158, 1.148, 1.129
     - 15.4, 17.7, 20.4
     - 59, 64, 70
     - 8.8, 9.3, 9.9
     - 1014, 875, 683
     - 2237, 1886, 1575
   * - ff, cap bcs
     - -40, 27, 125
     - 0.056, 0.072, 0.106
     - 1.155, 1.145, 1.119
     - 11.4, 13.6, 16.5
     - 56, 58, 56
     - 11.4, 11.9, 12.8
     - 1165, 990, 765
     - 2522, 2176, 1854

The slew rate is the tail current over the sum of both Miller arrays. It is least at ss, -40 C,
on the rising step, 8.76 V/us on the schematic and 8.61 V/us with the estimate, and 8.39 and
8.19 V/us at 1.08 V (``slew_1v08``). With the estimate, settling takes at most 76 ns and the
droop is at most 22.5 mV.

In the first sizing the output NMOS (4 / 0.5 um) limited the low swing at 125 C. At 0.22 V out
it carried the 43 uA load and 16 to 30 uA of the output PMOS's current in triode, and the
second stage's gain fell below what a 1 % error needs. The output NMOS is now 5.58 / 0.18 um,
whose saturation voltage is lower at the same current. The short channel's higher threshold
keeps node B at rest high enough for the output-side fold cascode at ff, 125 C, where a wide
device at 0.5 um would have put that cascode in triode.

The output stage sinks 683 uA at 0.15 V and sources 1575 uA at 1.05 V at its weakest point
(ss, 125 C), against the 85 uA rows (45 uA into the 10 kOhm load and 40 uA to slew 5 pF at
8 V/us). ``tests/test_drive.py`` compares the bench with C dV/dt of a 1 nF load that slews
through the same voltages, within 10 % at tt, 27 C and at ss, 125 C.

Hand analysis
-------------

``rapt analyse opamp_ab`` takes gm, gds and the gate capacitances from an ngspice ``.op`` of the
follower, applies ``two_stage`` and compares the result with an ``.ac`` run of the same
follower. Its Miller capacitance is the sum of both arrays, because node A follows node B
through the floating pair near f0. At tt, 27 C (``python3 -m rapt.cli analyse opamp_ab
--corner tt --temp 27``, run on 2026-12-25) the hand DC gain is 4321 against 4270 simulated
(1.2 % high) and the hand unity-gain frequency is 16.87 MHz against 16.64 MHz (1.4 % high). The
model lumps nodes A and B into one node, but the floating class-AB pair keeps them apart near
f0, so its phase margin (18.8 deg against 67.2 deg) and its gain at f0 read far off. These two figures are printed and not
judged on the op-amp, and the test that would hold them is kept as a listed miss.

Headroom
--------

``rapt opcheck`` runs the follower at the nine points at rest, sourcing 50 uA and sinking
50 uA, and takes each device's margin as its VDS less its knee. The knee is the VDS at which
the output conductance has doubled from its saturated value, where the saturated value at
each VDS comes from a straight line fitted to 1/gds between 0.5 and 0.9 V (see
``doc/decisions.rst``). Diode-connected devices, dummies and the triode device of the cascode
bias are not judged. The run below is ``python3 -m rapt.cli opcheck`` on 2026-12-25. It misses
the 50 mV target in one state.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Worst at rest
     - Worst sourcing
     - Worst sinking
   * - tt
     - -40, 27, 125
     - 62.7, 65.4, 72.5 mV (sink)
     - 62.2, 64.8, 71.6 mV (sink)
     - 62.6, 65.3, 72.3 mV (sink)
   * - ss, cap wcs
     - -40, 27, 125
     - 62.3, 65.4, 73.1 mV (sink)
     - 61.8, 64.7, 72.2 mV (sink)
     - **43.6 mV (floating PMOS)**, 65.3, 72.9 mV (sink)
   * - ff, cap bcs
     - -40, 27, 125
     - 62.4, 64.6, 66.7 mV (sink)
     - 62.0, 64.1 mV (sink), 59.5 mV (output-side cascode)
     - 62.3, 64.5, 66.5 mV (sink)

While the output sinks, the floating class-AB PMOS (``xab.xp``) carries the whole floating
current, and its VDS is A - B. At ss, -40 C it is 0.154 V against a knee of 0.110 V. The 22
tail devices take more of the sinks' current, which leaves less for the top mirror and the
floating pair, so A sits lower. At 20 tail devices it kept 52.0 mV there. The attempts that
would mend it are in the design-target table above. The tail source, which limited the first
repair at ss, keeps 60 mV or more at 1.2 V, because the pair at 0.5 um needs less VSG. The
shield keeps 132.6 mV or more in every state.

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
     - 1.0 mV (ss, -40 C)
   * - 1.2 V, 100 uA
     - output-side fold cascode ``xfc.xu2``
     - ff, 125 C, sourcing
     - 46.5 mV
   * - 1.08 V, 50 uA
     - tail source ``xpb.xm10``
     - every state at tt and ss
     - -27.3 mV (ss, 27 C)
   * - 1.08 V, 50 uA
     - floating PMOS ``xab.xp``
     - 8 states at ss and tt, -40 C
     - -46.7 mV (ss, -40 C, sinking)
   * - 1.08 V, 50 uA
     - shield ``xsh``, floating NMOS ``xab.xn``, output-side cascode ``xfc.xu2``
     - ss, -40 C; ff, 125 C sourcing
     - 19.0, 33.3 and 45.4 mV
   * - 1.08 V, 100 uA
     - floating PMOS ``xab.xp``
     - 11 states at ss and tt
     - -79.6 mV (ss, -40 C, sinking)
   * - 1.08 V, 100 uA
     - tail source, shield, floating NMOS, output-side cascode
     - as at 50 uA
     - -27.4, 18.9, 5.4 and 32.6 mV

These targets are missed and listed in ``signoff/pending``. Every row still holds at 1.08 V
(``doc/crossings.rst``), because a device a few tens of mV into its knee at DC still gives
the gain that the loop needs at those points. The attempts, each run with ``rapt opcheck`` at
1.2 V and 100 uA on an earlier candidate of this repair (a 32 / 0.5 um pair at 16 tail
devices), which had the floating PMOS at 6.3 mV at ss, -40 C while sinking and the output-side
cascode at 38.7 mV at ff, 125 C while sourcing:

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
19.4 mV (ss, 27 C), and the built pair leaves it 27.3 mV into triode there. That pair was
dropped for its slew rate (``doc/decisions.rst``).

Circuit faults on the schematic
-------------------------------

Each patch in ``tests/faults`` was applied to a copy of the project, and the ``loop``, ``swing``
and ``drive`` benches were run on the copy's schematic at the nine points (``signoff sim
signoff/opamp_ab.toml loop swing drive --schematic``, 2026-12-25, before the rows at 1.08 and
1.32 V were added).

.. list-table::
   :header-rows: 1

   * - Fault
     - Row meant to catch it
     - Figures at the nine points
     - Caught
   * - Both floating class-AB devices widened 8 times
     - iq
     - Iq 172.5 to 265.7 uA
     - yes, at every point
   * - Cascoded Miller array (XCC) opened, XCA kept
     - phase_margin
     - phase margin 11.1 to 15.3 deg; under load 2.9 to 42.3 deg
     - yes, at every point
   * - Output NMOS halved
     - gain, swing_low, sink
     - gain moves by -0.01 to +0.31 dB; swing_low 0.068 to 0.134 V; sink 341 to 582 uA
     - no (listed miss)

With XCC open, the direct array alone keeps the phase margin positive, where the open array
used to leave it at -26.7 to -24.1 deg, and the gain margin at rest is 22.4 dB or more, so
only the phase-margin rows catch the fault.

The halved output NMOS leaves the output stage sinking four times the sink row's 85 uA, so no
row meant for it catches it. ``signoff/pending`` lists it with these figures, and the design is
not made weaker to catch it. Its gain margin with 100 uA sourced at ff, -40 C is 5.98 dB, 0.02 dB
under the datasheet row, which is too close to count as a catch.
