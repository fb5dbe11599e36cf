Sizing of opamp_ab
==================

``opamp_ab`` is a two-stage op-amp with a PMOS input pair folded into NMOS cascodes, a PMOS
mirror of single long devices at the top, a Monticelli class-AB control between the output
gates (nodes A and B) and one Miller array from OUT to the output-side fold node. This page
gives the sizes, the currents, and the simulated figures at the nine corner points, each with
the run that made it. The op-amp is sized at schematic level. Its layout is not drawn yet, so
no figure here is after extraction.

Placed primitives
-----------------

.. list-table::
   :header-rows: 1

   * - Instance
     - Primitive
     - Sizes (um)
     - Current
   * - XNB
     - ``CurrentMirror`` NMOS, ratios 1:1:1
     - 16 / 2 a unit
     - 5 uA from IBIAS, 5 uA to the PMOS diode stack, 5 uA to the PMOS bias diode
   * - XPB
     - ``CurrentMirror`` PMOS, ratios 1:4:1:1
     - 40 / 1 a unit
     - 20 uA tail, 5 uA to the NMOS diode stack, 5 uA to the cascode bias (all about 25 %
       high, see below)
   * - XCB
     - ``CascodeStack`` NMOS, both gates on the top drain
     - lower 1.2 / 0.7, upper 5.3 / 0.5
     - 5 uA; the lower device runs in triode and sets the sinks' drain voltage
   * - XIN
     - ``DiffPair`` PMOS, 4 fingers a side
     - 16 / 1 a side
     - 10 uA a side, N-well on the common source
   * - XFC
     - ``CascodeStack`` NMOS, two stacks
     - sinks 80 / 2 (5 fingers), cascodes 24 / 0.5 (3 fingers)
     - 25 uA a sink, 15 uA a cascode
   * - XTOP
     - ``CurrentMirror`` PMOS, ratio 1:1
     - 16 / 1
     - 15 uA a side
   * - XPS
     - ``CascodeStack`` PMOS, both devices diode-connected, upper device in its own N-well
     - 5.9 / 0.5 each
     - 5 uA
   * - XNS
     - ``CascodeStack`` NMOS, both devices diode-connected
     - 1.7 / 0.5 each
     - 5 uA
   * - XAB
     - ``PushPullPair`` wired as the floating pair between A and B
     - NMOS 4.5 / 0.5, PMOS 5.2 / 0.5 in its own N-well on A
     - 15 uA shared
   * - XOUT
     - ``PushPullPair`` output stage
     - NMOS 4 / 0.5 (2 fingers), PMOS 80 / 0.5 (20 fingers)
     - 33 to 52 uA quiescent over the nine points
   * - XCC
     - ``CapArray``, 4 by 4 units with a dummy ring
     - 8 by 8 a unit
     - 1.56 pF (typical)

The sinks are built from fingers equal to the bias mirror's unit device. A first sizing used
sink fingers half as wide as the unit, and in weak inversion the sinks then carried 27 % less
than the ratio (1.82 uA against 2.5 uA a finger at tt, 27 C), so a test now holds the sink
finger to the unit.

Figures at the nine corner points
---------------------------------

The table is from ``signoff sim signoff/opamp_ab.toml loop --schematic`` run on 2026-12-25
with the sizes above (``build/signoff/opamp_ab.sim.loop/spec``). The gain margin is printed by
the bench and is not a row of the specification.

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
     - 73.1
     - 18.70
     - 83.8
     - 7.94
     - 114.5
   * - tt
     - 27
     - 71.1
     - 16.40
     - 84.3
     - 8.02
     - 119.6
   * - tt
     - 125
     - 67.6
     - 14.00
     - 84.9
     - 8.05
     - 128.1
   * - ss, cap wcs
     - -40
     - 73.5
     - 16.20
     - 85.8
     - 8.18
     - 104.4
   * - ss, cap wcs
     - 27
     - 71.5
     - 14.20
     - 86.3
     - 8.29
     - 110.3
   * - ss, cap wcs
     - 125
     - 68.2
     - 12.13
     - 86.9
     - 8.35
     - 119.2
   * - ff, cap bcs
     - -40
     - 72.8
     - 21.79
     - 81.0
     - 7.76
     - 125.4
   * - ff, cap bcs
     - 27
     - 70.7
     - 19.08
     - 81.5
     - 7.78
     - 129.2
   * - ff, cap bcs
     - 125
     - 66.5
     - 16.45
     - 81.9
     - 7.88
     - 139.5

The offset bench (``signoff sim signoff/opamp_ab.toml offset --schematic --samples 30``, run on
2026-12-25) gave a standard deviation of 1.65 mV over 30 fixed-seed mismatch samples at tt,
against the stretch row's 4 mV, with single samples from -3.82 to 1.74 mV.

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
     - 12.13 MHz at ss, 125 C, cap wcs
     - 21 %
   * - Phase margin
     - at least 55 deg
     - 56 deg at ff, -40 C, cap bcs
     - 81.0 deg at ff, -40 C, cap bcs
     - 26 deg
   * - Iq
     - at most 150 uA
     - 135 uA at ff, -40 C
     - 139.5 uA at ff, 125 C
     - 10.5 uA

GBW is budgeted at the loop gain's unity crossing, which the row measures. At ss, 125 C with
cap wcs the crossing lies 21 % above the row, more than the 10 % that the plan asks for, and
the spread from there to ff, -40 C is 1.80.

The phase margin is far above the plan's estimate, but the gain margin is only 7.8 to 8.4 dB.
The non-dominant pair of the cascoded Miller loop peaks near 70 to 90 MHz and the phase falls
steeply there, so the loop is better described by its gain margin than by its phase margin.
The plan's rule gmc >= 2 gm1 CL / (CL + Cc) asks for a loop gain under 0.5 at f0, which is
6 dB of gain margin. The simulated margin keeps that rule at every point, with the least room
(1.7 dB) at ff, -40 C. The rule's estimate leaves out the left-half-plane zero at gmc / Cc,
which lies near f0 when the pair is clearly complex, so ``two_stage`` multiplies the estimate
by |1 + j f0 / fz|.

Iq is highest at ff, 125 C and not at ff, -40 C as the plan expected. An operating-point run
of the follower at ff put the two top mirror devices at 21.7 uA together at -40 C and 27.3 uA
at 125 C, the output stage at 48.0 and 51.6 uA, and the PMOS bias mirror at 45.2 and 49.3 uA,
so most of the rise is in the folded branch. The PMOS bias mirror carries 43.9 uA at tt, 27 C
where 35 uA is meant, because the NMOS output that feeds its diode sits at 0.75 V while the
IBIAS diode sits at 0.25 V, and every PMOS bias current is about 25 % high as a result.

Supply rejection
----------------

The ``psrr`` bench (``signoff sim signoff/opamp_ab.toml psrr --schematic``, run on 2026-12-25)
gave these figures at the nine points. The Fourier and AC figures at 10 kHz agree within
0.003 dB everywhere.

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 kHz at -40, 27, 125 C (dB)
     - 1 MHz at -40, 27, 125 C (dB)
   * - tt
     - 48.9, 47.3, 45.3
     - 46.1, 44.4, 42.3
   * - ss, cap wcs
     - 47.7, 46.1, 44.3
     - 44.7, 43.0, 41.0
   * - ff, cap bcs
     - 50.0, 48.4, 46.0
     - 47.5, 45.8, 43.4

The binding row (50 dB at 10 kHz) is missed at 8 of the 9 points, and the stretch row (20 dB
at 1 MHz) is met everywhere. An AC run at tt, 27 C showed the rejection flat from 1 Hz to
100 kHz, although the loop gain falls by 27 dB over that range, so VDD acts on the input
offset. A DC run that moved one instance at a time onto a clean supply (a change of VDD of
10 mV, at tt, 27 C) split the -4.4 mV/V at the output into these shares:

.. list-table::
   :header-rows: 1

   * - Instance on VDD
     - Output change (mV/V)
   * - XTOP, the top mirror
     - -13.5
   * - XOUT, the output stage
     - +9.8
   * - XPB, the PMOS bias mirror
     - -0.5
   * - XPS, the PMOS class-AB stack
     - -0.3

The two large shares cancel for the most part. A longer top mirror (32 by 2 um and 64 by
4 um) shrank the top mirror's share to -10.3 and -8.5 mV/V and the output stage's to +7.4 and
+6.0 mV/V, but left the total at -4.6 and -4.8 mV/V, and a scan of the output PMOS from 48 to
80 um moved the 10 kHz figure by less than 0.5 dB. So the remaining path lies elsewhere and
has not been found yet. No fix has been made.

Swing and load step
-------------------

The ``swing`` and ``load_step`` benches (``signoff sim signoff/opamp_ab.toml swing --schematic``
and ``signoff sim signoff/opamp_ab.toml load_step --schematic --at temp=-40,27,125``, run on
2026-12-25) gave these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - out_low_v (V)
     - out_high_v (V)
     - droop_mv
     - settle_ns
     - slew_v_per_us
   * - tt
     - -40, 27, 125
     - 0.101, 0.138, **0.220**
     - 1.126, 1.111, 1.081
     - 9.3, 12.0, 16.6
     - 87, 98, 122
     - 11.4, 11.5, 13.0
   * - ss, cap wcs
     - -40, 27, 125
     - 0.102, 0.137, **0.217**
     - 1.129, 1.114, 1.085
     - 10.3, 13.1, 17.7
     - 100, 113, 133
     - 10.0, 10.0, 10.0
   * - ff, cap bcs
     - -40, 27, 125
     - 0.103, 0.139, **0.228**
     - 1.124, 1.109, 1.074
     - 8.6, 11.3, 15.4
     - 74, 90, 103
     - 13.4, 14.2, 15.3

``swing_low`` misses its 0.15 V limit at 125 C on every process. There the 10 kOhm load already
leaves 0.6 % gain error at mid-swing, so the output stage must sink more near 0.15 V. The
slew rate is the slower, rising edge, on which the tail falls short of its rest current (see
the second readings in ``doc/benches.rst``). No fix of the swing has been tried yet. A
``signoff run signoff/opamp_ab.toml`` on 2026-12-25 gave the same load-step figures and judged
them against the datasheet limits of the project (``doc/datasheet.rst``).

Hand analysis
-------------

``rapt analyse opamp_ab`` takes gm, gds and the gate capacitances from an ngspice ``.op`` of the
follower, applies ``two_stage`` and compares the result with an ``.ac`` run of the same
follower. At tt, 27 C the hand DC gain is 3523 against 3608 simulated (2.3 % low) and the hand
unity-gain frequency is 15.96 MHz against 16.40 MHz (2.6 % low). The model lumps nodes A and B
into one node, but the floating class-AB pair keeps them apart near f0, so its phase margin
(57 deg against 84 deg) and its gain at f0 read far off. These two figures are printed and not
judged on the op-amp, and the test that would hold them is kept as a listed miss.

Headroom
--------

``rapt opcheck`` runs the follower at the nine points at rest, sourcing 50 uA and sinking
50 uA, and takes each device's margin as its VDS less its knee. The knee is the VDS at which
the output conductance has doubled from its saturated value, where the saturated value at
each VDS comes from a straight line fitted to 1/gds between 0.5 and 0.9 V (see
``doc/decisions.rst``). Diode-connected devices, dummies and the triode device of the cascode
bias are not judged. The run below is ``python3 -m rapt.cli opcheck`` on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temp (C)
     - Worst at rest
     - Worst sourcing
     - Worst sinking
   * - tt
     - -40, 27, 125
     - 64.3, 67.7, 72.4 mV (NMOS sink)
     - 63.5, 66.4, 70.2 mV (NMOS sink)
     - 66.2, 70.3, 76.8 mV (NMOS sink)
   * - ss, cap wcs
     - -40, 27, 125
     - 64.1, 55.5, 53.6 mV (tail)
     - 64.2 (NMOS sink), 55.8, 54.0 mV (tail)
     - **41.2**, **48.3** mV (floating PMOS), 53.0 mV (tail)
   * - ff, cap bcs
     - -40, 27, 125
     - 63.0, 61.1, 71.9 mV (NMOS sink)
     - 62.2, 59.8, 69.6 mV (NMOS sink)
     - 64.7, 63.6 mV (NMOS sink), 66.4 mV (top mirror)

Two states miss the 50 mV limit: the floating class-AB PMOS (``xab.xp``) keeps 41.2 mV at
ss, -40 C and 48.3 mV at ss, 27 C while the output sinks 50 uA. Its drain-source voltage is
A - B, which is VDD less the two output gate voltages, and it is least when the NMOS output
carries the load at the slow corner. These attempts were made and recorded:

1. A wider floating PMOS, with the PMOS diode stack widened to keep the quiescent current. Its
   knee stayed near 0.12 V at ss, -40 C whatever its width, so the margin did not move.
2. A larger output NMOS (6 um) for a lower gate voltage when sinking. The floating PMOS reached
   51 mV, but node B fell so far at ff, 125 C while sourcing that the NMOS cascode kept only
   35 to 44 mV, and none of the cascode bias sizes tried served both corners.
3. A larger output PMOS (80 um instead of 48 um), with the floating PMOS narrowed to keep the
   quiescent current. This raised the floating PMOS from 9 mV to 36 mV and the gain margin by
   1 dB. Wider units in the top mirror and the PMOS bias mirror then cleared the tail and the
   top mirror and brought the floating PMOS to 41 mV, which is the sizing above.

Sinks of shorter channel (1 um) passed every state, but the IBIAS mirror then copied up to
50 % more current into the PMOS bias at 125 C and Iq reached 155 to 174 uA.
