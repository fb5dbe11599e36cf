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
     - 8 / 1 a unit
     - 20 uA tail, 5 uA to the NMOS diode stack, 5 uA to the cascode bias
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
     - 8 / 1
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
     - NMOS 4.5 / 0.5, PMOS 8.7 / 0.5 in its own N-well on A
     - 15 uA shared
   * - XOUT
     - ``PushPullPair`` output stage
     - NMOS 4 / 0.5 (2 fingers), PMOS 48 / 0.5 (12 fingers)
     - 40 to 50 uA quiescent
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
     - 73.2
     - 19.27
     - 87.5
     - 7.19
     - 117.8
   * - tt
     - 27
     - 70.9
     - 16.68
     - 87.8
     - 7.56
     - 122.2
   * - tt
     - 125
     - 67.0
     - 14.06
     - 87.9
     - 8.05
     - 130.2
   * - ss, cap wcs
     - -40
     - 73.5
     - 16.60
     - 89.1
     - 7.64
     - 107.5
   * - ss, cap wcs
     - 27
     - 71.2
     - 14.36
     - 89.3
     - 8.03
     - 112.7
   * - ss, cap wcs
     - 125
     - 67.5
     - 12.12
     - 89.5
     - 8.46
     - 121.1
   * - ff, cap bcs
     - -40
     - 72.9
     - 22.57
     - 85.3
     - 6.84
     - 128.5
   * - ff, cap bcs
     - 27
     - 70.6
     - 19.52
     - 85.6
     - 7.17
     - 131.7
   * - ff, cap bcs
     - 125
     - 66.0
     - 16.58
     - 85.5
     - 7.77
     - 141.6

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
     - 66.0 dB at ff, 125 C
     - 6.0 dB
   * - GBW
     - at least 10 MHz
     - 11.6 MHz at ss, 125 C, cap wcs
     - 12.12 MHz at ss, 125 C, cap wcs
     - 21 %
   * - Phase margin
     - at least 55 deg
     - 56 deg at ff, -40 C, cap bcs
     - 85.3 deg at ff, -40 C, cap bcs
     - 30 deg
   * - Iq
     - at most 150 uA
     - 135 uA at ff, -40 C
     - 141.6 uA at ff, 125 C
     - 8.4 uA

GBW is budgeted at the loop gain's unity crossing, which the row measures. At ss, 125 C with
cap wcs the crossing lies 21 % above the row, more than the 10 % that the plan asks for, and
the spread from there to ff, -40 C is 1.86.

The phase margin is far above the plan's estimate, but the gain margin is only 6.8 to 8.5 dB.
The non-dominant pair of the cascoded Miller loop peaks near 70 to 90 MHz and the phase falls
steeply there, so the loop is better described by its gain margin than by its phase margin.
The plan's rule gmc >= 2 gm1 CL / (CL + Cc) asks for a loop gain under 0.5 at f0, which is
6 dB of gain margin. The simulated margin keeps that rule at every point, with the least room
(0.8 dB) at ff, -40 C. The rule's estimate leaves out the left-half-plane zero at gmc / Cc,
which lies near f0 when the pair is clearly complex, so ``two_stage`` multiplies the estimate
by |1 + j f0 / fz|.

Iq is highest at ff, 125 C and not at ff, -40 C as the plan expected. An operating-point run
of the follower at ff put the two top mirror devices at 21.0 uA together at -40 C and 27.1 uA
at 125 C, the output stage at 50.5 and 53.5 uA, and the PMOS bias mirror at 40.0 and 42.7 uA,
so most of the rise is in the folded branch.

Hand analysis
-------------

``rapt analyse opamp_ab`` takes gm, gds and the gate capacitances from an ngspice ``.op`` of the
follower, applies ``two_stage`` and compares the result with an ``.ac`` run of the same
follower. At tt, 27 C the hand DC gain is 3416 against 3491 simulated (2.2 % low) and the hand
unity-gain frequency is 16.2 MHz against 16.7 MHz (3.2 % low). The model lumps nodes A and B
into one node, but the floating class-AB pair keeps them apart near f0, so its phase margin
(48 deg against 88 deg) and its gain at f0 read far off. These two figures are printed and not
judged on the op-amp, and the test that would hold them is kept as a listed miss.
