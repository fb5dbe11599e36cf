Design review table
===================

This table follows the findings of the design review of the RAPT plan, R1 to R10, and the
cases of the second review of the plan (S1 onwards). Each row gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it. A row that no
test or run covers yet says so, and names the issue work that will cover it.

Severity is high where the block would miss a row of the specification or the flow could not
work, and medium where a margin or a test was wrong.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A 10 uA NMOS cascode (gmc = 0.14 mS) against gm1 = 0.2 mS leaves the complex
       non-dominant pair of the cascoded Miller loop with a loop gain of 1.01 at tt and 1.11
       at ff/-40 C, so there is no gain margin.
     - The cascode current is sized so that gmc >= 2 gm1 CL / (CL + Cc) at every corner;
       ``two_stage`` reports f0, damping and gain margin; the ``loop`` bench reports the phase
       at the last unity crossing.
     - ``two_stage`` against an ngspice AC and pole-zero run of its own linear model
       (``tests/test_single_stage.py``); the loop bench's reading of the last unity crossing
       and of the gain margin against a known loop (``tests/test_loop_bench.py``); the
       ``loop`` bench at nine points on the schematic, where the gain margin is 7.8 to 8.4 dB
       (``doc/sizing.rst``). The plan's loop-gain estimate leaves out the zero at gmc / Cc,
       which ``two_stage`` now includes (``doc/decisions.rst``).
   * - R2
     - high
     - An uncascoded NMOS mirror under the output NMOS gate runs in triode at ff/125 C, and
       the gain falls to 58 dB or lower.
     - PMOS input pair folded into NMOS cascodes; output NMOS at higher overdrive so its
       gate stays at 0.35 V or more at ff/125 C when sourcing.
     - ``loop.dc_gain_db`` at nine points on the schematic: 66.5 dB at ff/125 C and 68.2 dB at
       ss/125 C (``doc/sizing.rst``). The ``rapt opcheck`` run at nine points in
       ``doc/sizing.rst`` keeps the NMOS sinks and cascodes at 59.8 mV or more, and
       ``tests/test_opcheck.py`` holds tt/27 C and ff/125 C while sourcing.
   * - R3
     - high
     - With RL = 10 kOhm alone the loop gain at mid-swing is 44 dB at ff/125 C, below the
       46 dB that a 1 % error needs, so the swing figures would not exist.
     - The plan dropped the extra resistor. The second review (S1) shows that the locked rows
       need the 10 kOhm load to 0.6 V, so the bench must carry it and the output stage must be
       sized for it.
     - The ``swing`` bench at nine points with 5 pF, the 100 kOhm network and 10 kOhm to 0.6 V
       (S1): the 1 % points exist everywhere, and ``swing_low`` misses at 125 C
       (``doc/sizing.rst``).
   * - R4
     - high
     - Halving the output NMOS raises its gate voltage and gives the node below more
       headroom, so the planted fault raises the gain instead of failing the gain row.
     - Every fault runs on the schematic at nine points before its entry is written. The
       ``spec:gain`` entry is written and listed as a miss while uncaught.
     - ``tests/faults/output_nmos_halved.patch`` run on the schematic at nine points: the DC
       gain rose by 0.1 to 1.1 dB at every point, as the finding expected, so the ``spec:gain``
       entry will stay uncaught. It is a listed miss in ``tests/test_faults.py`` and in
       ``signoff/pending``. The ``[[fault]]`` entries wait for the op-amp layout.
   * - R5
     - high
     - Widening one class-AB device 4 times keeps Iq at 134 to 147 uA, because the other
       translinear loop takes back part of the shared current.
     - The widening factor is taken from a schematic run at nine points, named in the patch.
     - ``tests/faults/class_ab_bias_widened.patch``: both floating devices widened 8 times
       gave Iq of 156.7 to 233.9 uA at the nine points on the schematic, while 4 times left
       139.5 uA at ss/-40 C. ``tests/test_faults.py`` holds the 8 times case at ss/-40 C. The
       ``[[fault]]`` entry waits for the op-amp layout.
   * - R6
     - high
     - Headroom rows were judged at the wrong corner and state; a PMOS source and cascode
       at the top leave 30 to -10 mV at ff/125 C.
     - Every headroom row is judged at both extremes in its tightest state with the devices
       drawn in their real fingers; the top of the summing circuit is a single PMOS device.
     - ``rapt opcheck`` at nine points, at rest and sourcing and sinking 50 uA, with the knee
       measured from each device's own output conductance (run recorded in
       ``doc/sizing.rst``). Two states miss 50 mV: the floating class-AB PMOS keeps 41.2 mV at
       ss/-40 C and 48.3 mV at ss/27 C while sinking. They are a listed miss in
       ``tests/test_opcheck.py`` and in ``signoff/pending``, with three recorded attempts.
   * - R7
     - medium
     - Two stacked PMOS diodes in one N-well measured 1.057 V at ss/-40 C, leaving 33 mV or
       nothing for the sink.
     - The upper diode sits in its own N-well tied to its source; the stack runs in weak
       inversion. The ``DiffPair`` and ``CurrentMirror`` N-well rings already give each PMOS
       group a well of its own with its tap on a separate port (B).
     - ``rapt opcheck`` at ss/-40 C on the netlist as built, whose PMOS class-AB stack is a
       ``CascodeStack`` with ``split_well``. With VDD lowered by the aggressor's 10 mV
       (``rapt opcheck --corner ss --temp -40 --vdd 1.19``) the NMOS that sinks the stack's
       current keeps 88 mV at rest.
   * - R8
     - high
     - A compensation array on the diode side of the top mirror cancels the one on the
       output side; on the output NMOS gate it becomes plain Miller with a right-half-plane
       zero.
     - One array, from OUT to the output-side fold node only.
     - ``tests/test_opamp_netlist.py`` holds one array, from OUT to the fold node that feeds
       the NMOS output gate; the ``loop`` bench at nine points. The opened array
       (``tests/faults/miller_cap_open.patch``) gave phase margins of -18 to -16 deg at the nine
       points on the schematic, and ``tests/test_faults.py`` holds it at tt/27 C.
   * - R9
     - medium
     - The GBW budget estimated gm1 / (2 pi Cc) while the row measures the loop gain's unity
       crossing, 0.92 to 0.94 of it.
     - Budget the crossing and size gm1 / Cc 10 % above the row at ss/125 C with cap wcs.
     - ``doc/sizing.rst``: 12.13 MHz at ss/125 C with cap wcs, 21 % above the row, and
       ``tests/test_analyse.py`` holds both the hand and the simulated crossing 10 % above it.
   * - R10
     - medium
     - Slew from the load step measures only 50 uA / 5 pF; the square law reads 1.9 times
       high at weakly inverted bias points.
     - Slew from a large input step; the square law is compared on a strongly inverted
       device, ``gm_weak`` covers weak inversion.
     - ``tests/test_single_stage.py`` compares the square law on a strongly inverted NMOS and
       ``gm_weak`` on a weakly inverted one. ``benches/load_step.sp`` takes the slew from an
       input step of 0.55 V (the widest that the input range allows at every corner), and
       gives 10.0 to 15.3 V/us at the nine points, which sign-off judges against the datasheet
       limit of 8 V/us. ``tests/test_load_step.py`` holds the falling step within 20 % of
       I_tail / Cc at tt and -40, 27 and 125 C. The rising step, 29 to 38 % below it, is a
       listed miss (``doc/benches.rst``).
   * - S1
     - high
     - The locked rows ``swing_low`` and ``swing_high`` hold with 5 pF and 10 kOhm to
       0.6 V, but the planned bench had only the 100 kOhm network around 0.5 V. At 0.15 V
       the load takes (0.6 - 0.15) / 10k = 45 uA where the plan's bench takes 3.5 uA, and at
       1.05 V it needs 45 uA more where the plan's bench needs 5.5 uA, so an output stage
       good only to 20 uA would pass the bench and miss the specification.
     - The ``swing`` bench loads OUT with 10 kOhm to a 0.6 V source as well as the 5 pF and
       the feedback network. With that load the output must sink 48.5 uA at 0.15 V
       (45 uA in the load and 3.5 uA in the feedback network) and source 50.5 uA at 1.05 V,
       and the sourcing and sinking headroom rows of ``rapt opcheck`` are taken at those
       currents. The case was checked by reading the locked rows and by the hand figures here;
       nothing was simulated, because no op-amp exists yet.
     - Fixed: ``benches/swing.sp`` carries the load. With it ``swing_high`` holds at the nine
       points (1.074 V at worst) and ``swing_low`` misses at 125 C (0.217 to 0.228 V), which
       is listed in ``signoff/pending``. ``rapt opcheck`` sources and sinks 50 uA, the current
       that the load takes at the swing ends.
