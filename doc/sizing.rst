Sizing of opamp_ab
==================

``opamp_ab`` is a two-stage op-amp with a PMOS input pair folded into NMOS cascodes, a PMOS
mirror at the top, a Monticelli class-AB control between the output gates (nodes A and B) and
one Miller array from OUT to the output-side fold node. The diode side of the fold has a
second NMOS cascode, the shield, between the top mirror's diode (node x) and the fold cascode.
This page gives the sizes, the currents, and the simulated figures at the nine corner points,
each with the run that made it. The op-amp is sized at schematic level. Its layout is not
drawn yet, so no figure here is after extraction.

Every device is drawn as fingers of at most 10 um, inside the lv MOS model's valid range, and
the reasons for the changes against the first sizing are in ``doc/decisions.rst``.

Placed primitives
-----------------

The currents are from an operating point of the follower at rest at tt, 27 C
(``rapt opcheck``'s bench, run on 2026-12-25).

.. list-table::
   :header-rows: 1

   * - Instance
     - Primitive
     - Sizes (um)
     - Current at tt, 27 C
   * - XNB
     - ``CurrentMirror`` NMOS, ratios 2:2:2
     - 8 / 2 a unit
     - 5.0 uA from IBIAS, 5.5 uA to the PMOS class-AB stack, 6.8 uA to the PMOS bias diode
   * - XPB
     - ``CurrentMirror`` PMOS, ratios 5:20:5:5
     - 7.13 / 1 a unit
     - 26.4 uA tail, 6.8 uA to the NMOS class-AB stack, 7.0 uA to the cascode bias
   * - XCB
     - ``CascodeStack`` NMOS, both gates on the top drain
     - lower 1.5 / 0.7, upper 5.25 / 0.5
     - 7.0 uA; the lower device runs in triode and sets the sinks' drain voltage
   * - XIN
     - ``DiffPair`` PMOS, 4 fingers a side
     - 17.6 / 1 a side
     - 13.2 uA a side, N-well on the common source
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
     - 10.4 uA a side
   * - XPS
     - ``CascodeStack`` PMOS, both devices diode-connected, upper device in its own N-well
     - lower 9.6 / 0.6 (2 fingers), upper 16.5 / 0.5 (3 fingers)
     - 5.5 uA
   * - XNS
     - ``CascodeStack`` NMOS, both devices diode-connected
     - lower 8.43 / 0.18 (3 fingers), upper 1.7 / 0.7
     - 6.8 uA
   * - XAB
     - ``PushPullPair`` wired as the floating pair between A and B
     - NMOS 4.91 / 0.4, PMOS 11.44 / 0.6 (2 fingers) in its own N-well on A
     - 3.8 uA in the NMOS and 6.6 uA in the PMOS
   * - XOUT
     - ``PushPullPair`` output stage
     - NMOS 5.58 / 0.18 (2 fingers), PMOS 88 / 0.4 (22 fingers)
     - 33.8 uA quiescent (22.1 uA at ss, -40 C and 50.1 uA at ff, 125 C)
   * - XCC
     - ``CapArray``, 4 by 4 units with a dummy ring
     - 8 by 8 a unit
     - 1.56 pF (typical)

The sinks are built from fingers equal to the bias mirror's unit device, so their ratio holds in
weak inversion, and a test holds the sink finger to the unit.

Figures at the nine corner points
---------------------------------

The table is from ``signoff sim signoff/opamp_ab.toml loop --schematic`` run on 2026-12-25
with the sizes above. The gain margin at rest is not a row of the locked specification. The
datasheet's gain-margin row judges it at rest and under load (below).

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
     - 72.8
     - 19.86
     - 72.6
     - 8.18
     - 103.4
   * - tt
     - 27
     - 69.7
     - 17.28
     - 74.2
     - 8.59
     - 112.0
   * - tt
     - 125
     - 65.3
     - 14.60
     - 76.1
     - 8.99
     - 125.4
   * - ss, cap wcs
     - -40
     - 73.5
     - 17.49
     - 75.4
     - 8.24
     - 94.1
   * - ss, cap wcs
     - 27
     - 70.2
     - 15.20
     - 77.0
     - 8.65
     - 102.7
   * - ss, cap wcs
     - 125
     - 65.9
     - 12.84
     - 78.8
     - 9.07
     - 116.0
   * - ff, cap bcs
     - -40
     - 72.6
     - 22.61
     - 69.2
     - 8.30
     - 114.0
   * - ff, cap bcs
     - 27
     - 69.6
     - 19.70
     - 70.8
     - 8.64
     - 122.2
   * - ff, cap bcs
     - 125
     - 64.5
     - 16.74
     - 72.6
     - 9.02
     - 136.8

Stability under load
--------------------

The datasheet rates OUT for a DC load of up to 100 uA either way. The table gives the gain
margin in dB, and after the slash the phase margin in deg, with the ``loop`` bench's DC load at
the nine points (``signoff sim signoff/opamp_ab.toml loop --schematic``, run on 2026-12-25).
The phase margin at rest is in the table above. Figures in bold miss the gain-margin row's 6 dB.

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
     - 23.63 / 78.3
     - 14.41 / 76.7
     - 8.18
     - **5.74 / 77.6**
     - **4.41 / 80.7**
   * - tt
     - 27
     - 24.43 / 79.1
     - 13.66 / 77.1
     - 8.59
     - 6.25 / 78.5
     - **4.88 / 81.5**
   * - tt
     - 125
     - 26.01 / 79.7
     - 12.82 / 77.4
     - 8.99
     - 6.75 / 79.8
     - **5.28 / 82.5**
   * - ss, cap wcs
     - -40
     - 24.92 / 80.9
     - 14.53 / 79.6
     - 8.24
     - **5.47 / 81.2**
     - **3.85 / 83.9**
   * - ss, cap wcs
     - 27
     - 25.09 / 81.7
     - 14.02 / 80.0
     - 8.65
     - **5.97 / 81.9**
     - **4.38 / 84.5**
   * - ss, cap wcs
     - 125
     - 26.22 / 82.3
     - 13.24 / 80.3
     - 9.07
     - 6.48 / 82.8
     - **4.79 / 85.3**
   * - ff, cap bcs
     - -40
     - 22.86 / 75.0
     - 14.45 / 73.1
     - 8.30
     - 6.07 / 73.1
     - **4.94 / 76.5**
   * - ff, cap bcs
     - 27
     - 23.97 / 75.9
     - 13.41 / 73.6
     - 8.64
     - 6.53 / 74.4
     - **5.36 / 77.6**
   * - ff, cap bcs
     - 125
     - 25.87 / 76.5
     - 12.53 / 73.9
     - 9.02
     - 7.05 / 75.8
     - **5.78 / 78.8**

The gain margin falls as OUT sources, while the phase margin rises, so the phase margin at
rest can't see it. Sinking raises the gain margin. The miss is listed in ``signoff/pending``
for the output-stage repair, and ``doc/crossings.rst`` gives the drain currents of the output
NMOS and the floating class-AB PMOS while sourcing.

The offset bench (``signoff sim signoff/opamp_ab.toml offset --schematic --samples 30``, run on
2026-12-25) gave a standard deviation of 1.14 mV over 30 fixed-seed mismatch samples at tt,
against the stretch row's 4 mV, with single samples from -1.85 to 3.64 mV.

Design targets
--------------

The schematic was sized to targets tighter than the locked rows, so that extraction can take
some margin. Each target holds at the nine points in the runs of this page.

.. list-table::
   :header-rows: 1

   * - Figure
     - Locked row
     - Target
     - Worst on the schematic, and where
   * - psrr_10k
     - at least 50 dB
     - at least 53 dB
     - 57.5 dB at ss, 125 C
   * - swing_low
     - at most 0.15 V
     - at most 0.13 V
     - 0.125 V at ff, 125 C
   * - swing_high
     - at least 1.05 V
     - at least 1.07 V
     - 1.103 V at ff, 125 C
   * - DC gain
     - at least 60 dB
     - at least 63 dB
     - 64.5 dB at ff, 125 C
   * - GBW
     - at least 10 MHz
     - at least 11 MHz
     - 12.84 MHz at ss, 125 C
   * - Phase margin
     - at least 55 deg
     - at least 60 deg, with a gain margin of at least 7 dB
     - 69.2 deg at ff, -40 C; gain margin 8.18 dB at tt, -40 C
   * - Iq
     - at most 150 uA
     - at most 142 uA
     - 136.8 uA at ff, 125 C
   * - Headroom
     - (no row)
     - at least 50 mV for every judged device in every state of ``rapt opcheck``
     - 51.2 mV, the output-side fold cascode at ff, 125 C while sourcing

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
     - 64.5 dB at ff, 125 C
     - 4.5 dB
   * - GBW
     - at least 10 MHz
     - 11.6 MHz at ss, 125 C, cap wcs
     - 12.84 MHz at ss, 125 C, cap wcs
     - 28 %
   * - Phase margin
     - at least 55 deg
     - 56 deg at ff, -40 C, cap bcs
     - 69.2 deg at ff, -40 C, cap bcs
     - 14 deg
   * - Iq
     - at most 150 uA
     - 135 uA at ff, -40 C
     - 136.8 uA at ff, 125 C
     - 13.2 uA

GBW is budgeted at the loop gain's unity crossing, which the row measures. The DC gain is lower
than the plan's estimate because the output NMOS is short (0.18 um) and its output
conductance is high. The longer top mirror (1.5 um) makes up part of that in the first stage.

The gain margin is 8.2 to 9.1 dB. The non-dominant pair of the cascoded Miller loop lies near
50 to 70 MHz, where the phase falls steeply, so the loop is better described by its gain
margin than by its phase margin. The plan's rule gmc >= 2 gm1 CL / (CL + Cc) asks for a loop
gain under 0.5 at f0, which is 6 dB of gain margin, and every point keeps it with 2.2 dB or
more to spare.

Iq is highest at ff, 125 C, where the output stage carries 50.1 uA and the PMOS bias currents
are highest.

Supply rejection
----------------

The ``psrr`` bench (``signoff sim signoff/opamp_ab.toml psrr --schematic``, run on 2026-12-25)
gave these figures at the nine points. The Fourier and AC figures at 10 kHz agree within
0.02 dB everywhere.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 kHz at -40, 27, 125 C (dB)
     - 1 MHz at -40, 27, 125 C (dB)
   * - tt
     - 61.5, 60.4, 58.0
     - 53.2, 51.6, 49.3
   * - ss, cap wcs
     - 60.4, 59.4, 57.5
     - 51.6, 50.0, 47.9
   * - ff, cap bcs
     - 62.4, 61.0, 57.6
     - 55.0, 53.2, 50.7

The rejection is set at DC and is input-referred, so a DC run of the follower at VDD of 1.20
and 1.21 V gives the figure at 10 kHz. The first sizing missed the row (44.3 dB at ss, 125 C)
through two paths, which DC runs of the first sizing (0989fa3) at tt, 27 C found before this
repair. Those runs were not repeated here:

1. x, the top mirror's diode, follows VDD. The diode-side fold cascode (gm/gds of about 27)
   carried part of that to f1 (0.88 mV for 10 mV), while f2 on the output side moved less
   (0.61 mV), and the sinks turned the difference into current. This was about 70 % of the
   imbalance.
2. The top mirror's output (node a) follows vgp through the class-AB loop and falls a little
   behind VDD, while x rises a little ahead of it. The output then sees its VSD grow more than
   its diode's and gives the difference as current into a.

The shield (XSH) stacks a second cascode on the diode side. x now reaches f1 only through both
cascodes. Two runs of ``rapt opcheck --corner tt --temp 27 --state rest --runs DIR``, at
``--vdd 1.2`` and ``--vdd 1.21``, print every node of the repaired follower. Raising VDD by
10 mV moved x by 10.39 mV, a by 9.13 mV, and f1 and f2 both by 0.57 mV, 1 uV apart. The
second path is what remains, and it scales with the top mirror's output conductance, which the
longer top mirror (1.5 um) lowers.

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
2026-12-25) the estimate is -0.849 mV/V against -0.957 mV/V from the DC run, 0.89 times. The
mirror term is 140.5 nA/V and the fold-node term 3.1 nA/V, so the estimate confirms that the
top mirror's VSD mismatch is what remains. The comparison is judged within 1.5 times either
way, and ``tests/test_supply.py`` holds it.

Swing, load step and drive
--------------------------

The ``swing``, ``load_step`` and ``drive`` benches (``signoff sim signoff/opamp_ab.toml
swing --schematic``, the same for ``load_step`` and ``drive``, run on 2026-12-25) gave these
figures. ``drive`` holds OUT at 0.15 V and at VDD - 0.15 V (1.05 V) with the inputs 0.2 V apart, and gives the
current that OUT sinks and sources there.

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
     - 0.060, 0.078, 0.120
     - 1.147, 1.135, 1.110
     - 11.0, 13.0, 15.9
     - 82, 83, 85
     - 13.4, 13.8, 14.1
     - 1110, 950, 728
     - 2345, 2001, 1682
   * - ss, cap wcs
     - -40, 27, 125
     - 0.060, 0.076, 0.115
     - 1.149, 1.137, 1.114
     - 12.0, 14.2, 17.2
     - 90, 92, 95
     - 11.5, 12.0, 12.5
     - 1014, 873, 673
     - 2237, 1882, 1561
   * - ff, cap bcs
     - -40, 27, 125
     - 0.062, 0.080, 0.125
     - 1.145, 1.132, 1.103
     - 9.8, 11.7, 14.6
     - 68, 68, 75
     - 15.5, 15.8, 16.2
     - 1164, 989, 758
     - 2521, 2174, 1844

In the first sizing the output NMOS (4 / 0.5 um) limited the low swing at 125 C. At 0.22 V out
it carried the 43 uA load and 16 to 30 uA of the output PMOS's current in triode, and the
second stage's gain fell below what a 1 % error needs. The output NMOS is now 5.58 / 0.18 um,
whose saturation voltage is lower at the same current. The short channel's higher threshold
keeps node B at rest high enough for the output-side fold cascode at ff, 125 C, where a wide
device at 0.5 um would have put that cascode in triode.

The output stage sinks 673 uA at 0.15 V and sources 1561 uA at 1.05 V at its weakest point
(ss, 125 C), against the 85 uA rows (45 uA into the 10 kOhm load and 40 uA to slew 5 pF at
8 V/us). ``tests/test_drive.py`` compares the bench with C dV/dt of a 1 nF load that slews
through the same voltages, within 10 % at tt, 27 C and at ss, 125 C.

Hand analysis
-------------

``rapt analyse opamp_ab`` takes gm, gds and the gate capacitances from an ngspice ``.op`` of the
follower, applies ``two_stage`` and compares the result with an ``.ac`` run of the same
follower. At tt, 27 C the hand DC gain is 2965 against 3065 simulated (3.3 % low) and the hand
unity-gain frequency is 17.30 MHz against 17.28 MHz (0.1 % high). The model lumps nodes A and
B into one node, but the floating class-AB pair keeps them apart near f0, so its phase margin
(39 deg against 74 deg) and its gain at f0 read far off. These two figures are printed and not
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
     - 58.6, 60.7, 66.8 mV (sink)
     - 58.1, 60.0, 65.9 mV (sink)
     - 58.5, 60.5, 66.6 mV (sink)
   * - ss, cap wcs
     - -40, 27, 125
     - 58.5 mV (sink), 56.9, 56.0 mV (tail)
     - 57.9 mV (sink), 57.1, 56.3 mV (tail)
     - 58.4 mV (sink), 56.6, 55.6 mV (tail)
   * - ff, cap bcs
     - -40, 27, 125
     - 58.1, 59.7, 60.8 mV (sink)
     - 57.6, 59.1 mV (sink), 51.2 mV (output-side cascode)
     - 58.0, 59.6, 60.7 mV (sink)

The floating class-AB PMOS (``xab.xp``), which kept only 41.2 mV at ss, -40 C while sinking in
the first sizing, keeps 58.4 mV there (VDS 0.183 V against a knee of 0.125 V). It is wider
(11.44 / 0.6 um), so its knee is lower, and the PMOS class-AB stack was widened with it to keep
the quiescent current. With VDD lowered by the aggressor's 10 mV
(``rapt opcheck --corner ss --temp -40 --vdd 1.19``) it keeps 50.6 mV. The shield keeps
130 mV or more in every state.

Circuit faults on the schematic
-------------------------------

Each patch in ``tests/faults`` was applied to a copy of the project, and the ``loop``, ``swing``
and ``drive`` benches were run on the copy's schematic at the nine points (``signoff sim
signoff/opamp_ab.toml BENCH --schematic``, 2026-12-25).

.. list-table::
   :header-rows: 1

   * - Fault
     - Row meant to catch it
     - Figures at the nine points
     - Caught
   * - Both floating class-AB devices widened 8 times
     - iq
     - Iq 168.2 to 261.8 uA
     - yes, at every point
   * - Miller array opened
     - phase_margin
     - phase margin -26.7 to -24.1 deg
     - yes, at every point
   * - Output NMOS halved
     - gain, swing_low, sink
     - gain up by 0.29 to 0.67 dB; swing_low 0.077 to 0.150 V (0.1496 V at ff, 125 C); sink
       336 to 582 uA
     - no (listed miss)

The halved output NMOS raises the gain, as finding R4 expected, and the output stage still
sinks four times the sink row's 85 uA, so no row catches it. ``signoff/pending`` lists it with
these figures, and the design is not made weaker to catch it.
