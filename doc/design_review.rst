Design review table
===================

This table follows the findings of the design review of the RAPT plan, R1 to R10, the review of
the second round of work (R11 onwards, R12 and R13 with the op-amp layout, R24 to R26 from the
review of the output-stage repair, R27 from a review of the datasheet), the cases of the second
review of the plan (S1), and the findings of the schematic repair (S2 onwards). Each row gives
the failing case, its severity, the fix or the reason for none, and the test or run that covers
it. A row that no test or run covers yet says so.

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
       ``loop`` bench at nine points on the schematic, where the gain margin is 8.2 to 9.1 dB
       (``doc/sizing.rst``). The plan's loop-gain estimate leaves out the zero at gmc / Cc,
       which ``two_stage`` now includes (``doc/decisions.rst``).
   * - R2
     - high
     - An uncascoded NMOS mirror under the output NMOS gate runs in triode at ff/125 C, and
       the gain falls to 58 dB or lower.
     - PMOS input pair folded into NMOS cascodes; output NMOS at higher overdrive so its
       gate stays at 0.35 V or more at ff/125 C when sourcing.
     - ``loop.dc_gain_db`` at nine points on the schematic: 64.5 dB at ff/125 C and 65.9 dB at
       ss/125 C (``doc/sizing.rst``). The ``rapt opcheck`` run at nine points in
       ``doc/sizing.rst`` keeps the NMOS sinks and cascodes at 51.2 mV or more, and
       ``tests/test_opcheck.py`` holds tt/27 C and ff/125 C while sourcing.
   * - R3
     - high
     - With RL = 10 kOhm alone the loop gain at mid-swing is 44 dB at ff/125 C, below the
       46 dB that a 1 % error needs, so the swing figures would not exist.
     - The plan dropped the extra resistor. The second review (S1) shows that the locked rows
       need the 10 kOhm load to 0.6 V, so the bench must carry it and the output stage must be
       sized for it.
     - The ``swing`` bench at nine points with 5 pF, the 100 kOhm network and 10 kOhm to 0.6 V
       (S1): the 1 % points exist everywhere, and ``swing_low`` holds at 0.125 V or lower
       after the repair of S3 (``doc/sizing.rst``).
   * - R4
     - high
     - Halving the output NMOS raises its gate voltage and gives the node below more
       headroom, so the planted fault raises the gain instead of failing the gain row.
     - Every fault runs on the schematic at nine points before its entry is written. The
       ``spec:gain`` entry is written and listed as a miss while uncaught.
     - ``tests/faults/output_nmos_halved.patch`` run on the schematic at nine points of the
       output-stage repair: the DC gain rose by 0.20 to 0.55 dB at every point, as the finding
       expected, so the ``spec:gain`` entry will stay uncaught. It is a listed miss in ``tests/test_faults.py``
       and in ``signoff/pending``. After extraction (``signoff run signoff/opamp_ab.toml``,
       2026-12-26) the ``output_nmos_halved_gain`` entry reads 67.05 dB at worst against
       66.50 dB unpatched and stays uncaught and listed, while ``output_nmos_halved_sink``
       catches the fault.
   * - R5
     - high
     - Widening one class-AB device 4 times keeps Iq at 134 to 147 uA, because the other
       translinear loop takes back part of the shared current.
     - The widening factor is taken from a schematic run at nine points, named in the patch.
     - ``tests/faults/class_ab_bias_widened.patch``: both floating devices widened 8 times
       gave Iq of 167.6 to 256.5 uA at the nine points on the schematic of the output-stage
       repair (the first sizing gave 156.7 to 233.9 uA, and 4 times left 139.5 uA at ss/-40 C
       there).
       ``tests/test_faults.py`` holds the 8 times case at ss/-40 C. The ``[[fault]]`` entry
       ``class_ab_bias_widened`` catches it after extraction, 167.6 to 256.5 uA at the nine
       points (``signoff run signoff/opamp_ab.toml``, 2026-12-26).
   * - R6
     - high
     - Headroom rows were judged at the wrong corner and state; a PMOS source and cascode
       at the top leave 30 to -10 mV at ff/125 C.
     - Every headroom row is judged at both extremes in its tightest state with the devices
       drawn in their real fingers; the top of the summing circuit is a single PMOS device.
     - ``rapt opcheck`` at nine points, at rest and sourcing and sinking 50 uA, with the knee
       measured from each device's own output conductance (run recorded in
       ``doc/sizing.rst``). Every state passes after the output-stage repair: the least margin
       is 52.0 mV (output-side fold cascode at ff/125 C while sourcing), and the floating
       class-AB PMOS, which kept 41.2 mV at ss/-40 C while sinking in the first sizing, keeps
       52.7 mV. ``tests/test_opcheck.py`` holds ss/-40 C and ss/27 C while sinking.
   * - R7
     - medium
     - Two stacked PMOS diodes in one N-well measured 1.057 V at ss/-40 C, leaving 33 mV or
       nothing for the sink.
     - The upper diode sits in its own N-well tied to its source; the stack runs in weak
       inversion. The ``DiffPair`` and ``CurrentMirror`` N-well rings already give each PMOS
       group a well of its own with its tap on a separate port (B).
     - ``rapt opcheck`` at ss/-40 C on the netlist as built, whose PMOS class-AB stack is a
       ``CascodeStack`` with ``split_well``. With VDD lowered by the aggressor's 10 mV
       (``rapt opcheck --corner ss --temp -40 --vdd 1.19``) the floating class-AB PMOS keeps
       44.7 mV while sinking after the output-stage repair (50.6 mV after the first repair),
       and every other device keeps 57.7 mV or more.
   * - R8
     - high
     - A compensation array on the diode side of the top mirror cancels the one on the
       output side; on the output NMOS gate it becomes plain Miller with a right-half-plane
       zero.
     - One array, from OUT to the output-side fold node only.
     - ``tests/test_opamp_netlist.py`` holds the cascoded array from OUT to the fold node that
       feeds the NMOS output gate, and none on the diode side. The output-stage repair (R16)
       adds a second, direct array from OUT to the output PMOS gate, on purpose plain Miller:
       its right-half-plane zero lies at 335 MHz at tt, 27 C and 280 MHz at ss, -40 C
       (``doc/decisions.rst``), and the test holds it on that gate only. With the cascoded
       array opened (``tests/faults/miller_cap_open.patch``) the phase margin is 9.0 to
       14.2 deg at the nine points on the schematic, and ``tests/test_faults.py`` holds it at
       tt/27 C.
   * - R9
     - medium
     - The GBW budget estimated gm1 / (2 pi Cc) while the row measures the loop gain's unity
       crossing, 0.92 to 0.94 of it.
     - Budget the crossing and size gm1 / Cc 10 % above the row at ss/125 C with cap wcs.
     - ``doc/sizing.rst``: 11.47 MHz at ss/125 C with cap wcs, 15 % above the row, and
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
       gives 11.5 to 16.2 V/us at the nine points, which sign-off judges against the datasheet
       limit of 8 V/us. ``tests/test_load_step.py`` holds the falling step within 20 % of
       I_tail / Cc at tt and -40, 27 and 125 C. The rising step, 23 to 26 % below it, is a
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
     - Fixed: ``benches/swing.sp`` carries the load. With it the first sizing held
       ``swing_high`` and missed ``swing_low`` at 125 C (0.217 to 0.228 V), which S3 repairs:
       the nine points now give 0.060 to 0.125 V low and 1.103 V or more high. ``rapt
       opcheck`` sources and sinks 50 uA, the current that the load takes at the swing ends.
   * - S2
     - high
     - ``psrr_10k`` reads 44.3 dB at ss/125 C against 50 dB on the first sizing, flat from DC to
       100 kHz. x, the top mirror's diode, follows VDD, and the diode-side fold cascode
       (gm/gds of about 27) carries more of that to f1 than b carries to f2. The rest
       is the top mirror's VSD mismatch between x and a.
     - A second cascode (``Cascode``, the shield) between x and the diode-side fold cascode,
       gate on vgn, and a longer top mirror (8.6 / 1.5 um units) for the mismatch that
       remains (``doc/decisions.rst``).
     - ``psrr`` bench at nine points on the schematic: 57.5 to 62.4 dB at 10 kHz
       (``doc/sizing.rst``). The hand estimate of dVout/dVDD in ``rapt analyse`` (-0.849 mV/V
       against -0.957 mV/V from a DC run at tt/27 C) is judged within 1.5 times in
       ``tests/test_supply.py``.
   * - S3
     - high
     - ``swing_low`` reads 0.217 to 0.228 V at 125 C against 0.15 V on the first sizing. The
       output NMOS (4 / 0.5 um) carries the 43 uA load and 16 to 30 uA of the output PMOS's
       current in triode, so the second stage's gain falls below what a 1 % error needs.
       Widening it at 0.5 um puts node B at rest so low at ff/125 C that the output-side fold
       cascode leaves saturation.
     - A short, wide output NMOS (5.58 / 0.18 um) whose higher threshold keeps B up, the NMOS
       class-AB stack's lower device at the same length, and a longer top mirror for the gain
       that the short channel costs (``doc/decisions.rst``).
     - ``swing`` bench at nine points on the schematic: 0.060 to 0.125 V, and the gain at
       64.5 dB or more; ``rapt opcheck`` at nine points passes every state.
   * - S4
     - high
     - The first sizing used single PMOS devices of 40 um (PMOS bias mirror) and 16 um (top
       mirror) and 16 um NMOS fingers, wider than the 10 um that the lv MOS model card gives
       as its valid range. The model's PMOS current per um is 5 times lower at 40 um than at
       10 um (tt, 27 C, L = 1 um), so those figures were partly outside the fitted range.
     - Every primitive refuses a finger or a channel past 10 um; the op-amp uses more mirror
       units or more fingers, at most 8.6 um each.
     - ``tests/test_bad_input.py`` holds the just-past cases (10.01 um) and the accepted 10 um;
       the op-amp's netlist is built through the same checks.
   * - R11
     - high
     - Halving the output NMOS raises the DC gain, and a swing fix leaves the halved copy inside
       the swing row, so no planned entry catches it.
     - Two datasheet rows of the project for the output stage's current capability, first at
       85 uA (45 uA into 10 kOhm to 0.6 V and 40 uA to slew 5 pF at 8 V/us), now the peak
       drive rows of R17: at least 560 uA sunk at 0.15 V and 1340 uA sourced at VDD - 0.15 V,
       judged at 1.08 and 1.2 V. The halved NMOS gets an entry on the sink row.
     - The ``drive`` bench, held within 10 % of C dV/dt of a 1 nF load by
       ``tests/test_drive.py``. On the first repair's sizes the halved NMOS still sank 336 to
       582 uA against the 85 uA row, and no row caught it. Against the peak drive rows it fails
       the sink row at 17 of 18 points (R17), and its ``[[fault]]`` entry
       ``output_nmos_halved_sink`` catches it after extraction. The gain rises with the fault,
       a listed miss in ``tests/test_faults.py`` and in ``signoff/pending``.
   * - R12
     - high
     - Widening the class-AB devices 8 times in a fixed floorplan overlaps neighbours, so
       extraction shorts nets and the Iq row fails for the wrong reason, and opening the Miller
       array by renaming a net leaves the drawn array connected if the layout routes by name.
     - Every cell is placed from the bounding boxes of the cells placed before it, and the
       block routes the nets and pins of ``instances()``, so a patched copy redraws its layout
       from the patched sizes and nets (``doc/layout.rst``).
     - Each circuit-fault copy (class-AB widened, output NMOS halved, XCC opened) passed DRC,
       LVS against its patched schematic, extraction and the LEF check in ``signoff run
       signoff/opamp_ab.toml --only drc,lvs,pex,lef`` on 2026-12-26; the widened copy is 25 um
       wider, and the opened copy's array floats with its landing. ``tests/test_block_layout.py``
       runs DRC and LVS on the three copies again, draws the widened copy and holds every pair
       of cells 3 um apart.
   * - R13
     - medium
     - A carries the 20-finger output PMOS gate, the top mirror drain and the floating PMOS's
       N-well, and B the 2-finger output NMOS gate, so matching their capacitances within 10 %
       would mean loading B, which moves the non-dominant pair where the gain margin is small.
     - The 10 % match applies to the fold nodes f1 and f2, routed as two columns mirrored
       about the axis. Nodes a and b are reported with what they do to the gain margin.
     - Extraction of the block (2026-12-26): f1 49.3 fF and f2 53.7 fF without its branch to
       the Miller array, 9.1 % apart, read on the copy whose array top plate is on its own net;
       a 47.8 fF and b 26.8 fF. On the schematic with only these two beside the block the
       least gain margin under load falls from 8.14 to 7.64 dB, b alone to 7.70 dB and a alone
       to 8.05 dB; the extracted block reads 7.31 dB (``doc/layout.rst``).
       ``tests/test_block_layout.py`` holds the two fold columns mirrored about the axis.
   * - R14
     - medium
     - The ring check reports "no closed guard ring" on a capacitor array, which holds no
       transistor, and an LU.b check that fails a GDS without the expected layers would fail
       every N-well ring and capacitor array, so either would stop CI on a cell that has
       nothing for the rule to judge.
     - A readable cell with no Activ and no GatPoly passes the ring check, which prints that
       there is no transistor and no ring to judge. A cell with no N+ Activ outside an N-well
       passes the LU.b check, which prints that there is nothing to judge, and a cell with no
       metal line wide enough for any class passes the wide-metal check in the same way. A cell
       with something to judge still fails on a broken rule, and an unreadable file, a file
       without one top cell, a missing file or an empty folder fails every check.
     - ``tests/test_guard_ring_check.py`` (a Metal5 and MIM cell through ``rapt check-rings``,
       a loose Activ box and a mirror stripped of its Activ, which must fail, the missing and
       garbled files); ``make check-rings`` on the four capacitor arrays of the sweep.
       ``tests/test_latch_up.py`` runs ``rapt check-rules`` on an N-well ring and a capacitor
       array, which pass with nothing to judge, and holds p+ Activ without a contact, without
       Metal1 or inside an N-well as no tie, which fails. ``tests/test_wide_metal.py`` holds a
       cell of narrow metal only, and ``tests/test_rule_command.py`` the missing folder, the
       empty folder, a GDS with no top cell, one with two, and a garbled one, each of which
       must fail. ``make check-rules`` passes all 46 cells of the sweep, among them its eight
       rings and four capacitor arrays (``doc/checks.rst``).
   * - R15
     - medium
     - With tied gates and both sources at AC ground the gain of a push-pull pair is exactly
       (gm1 + gm2) / (gds1 + gds2) from its own operating point, so comparing the two cannot
       fail.
     - The hand gain takes gm from gm/ID at the inversion level and gds from an Early voltage,
       with constants fitted on 10 um wide single-finger reference devices that no pair of the
       sweep uses (``rapt/analysis/fit_devices.py``). The bench's AC gain on the extracted cell
       is judged against it within 20 %.
     - ``tests/test_push_pull.py`` at tt, 27 C after extraction: the op-amp's output stage has a
       hand gain of 42.3 V/V against 37.6 V/V (+12.4 %), and ``pushpull_nw4p0l1p0f2_pw12p0l1p0f3``
       57.7 against 55.9 V/V (+3.1 %). The first law, VA in proportion to L from 10 / 1 um
       references, read 73.5 % low on the output stage, because this kit's NMOS Early voltage
       does not grow in proportion to L, so the Early voltage is now a table over L and the
       inversion coefficient (``doc/decisions.rst``).
   * - R16
     - high
     - With a DC load on OUT at ss, -40 C, the gain margin falls from 8.24 dB at rest to
       2.69 dB with 150 uA sourced while the phase margin rises, so the phase-margin row can't
       see it.
     - The ``loop`` bench takes a DC load current (``iload_ua``, 0 by default), and two
       datasheet rows judge the follower at the rated 100 uA either way: phase margin at least
       55 deg and gain margin at least 6 dB with 50 and 100 uA sourced and sunk, the gain
       margin also at rest, at the nine points. ``gain_margin_supply`` judges the same loads
       at 1.08 and 1.32 V. The output-stage repair adds a direct Miller array (XCA) from OUT to
       the output PMOS gate, which keeps the output PMOS's own loop damped while it carries the
       load, and resizes the cascoded array, the input pair, the tail and the PMOS side of the
       class-AB control (``doc/decisions.rst``).
     - ``signoff sim`` of ``loop`` with ``signoff/opamp_ab.toml`` and
       ``signoff/opamp_ab_routed.toml`` (2026-12-25): the least gain margin under load is
       8.14 dB on the schematic and 7.23 dB with the routing estimate (ff, -40 C, 100 uA
       sourced), and the least phase margin under load 65.3 and 62.9 deg (``doc/sizing.rst``).
       At 1.08 and 1.32 V the gain margin is 8.09 dB and 7.14 dB at worst. ``make crossings``:
       no gain-margin miss at the 20 crossings, 6.98 dB at worst with the estimate (ss, -40 C,
       cap bcs, 1.2 V, 50 uA sourced). The load's sense is held by the supply current with 100 uA sourced and sunk
       (``tests/test_crossings.py``). After extraction (``signoff run signoff/opamp_ab.toml``,
       2026-12-26) the least gain margin under load is 7.31 dB (7.23 dB at 1.08 or 1.32 V) and
       the least phase margin under load 64.24 deg, so both rows hold. Not covered yet: the
       crossings study on the extracted block.
   * - R17
     - high
     - Halving the output NMOS fails no row on the schematic, and sign-off extracts capacitance
       only, so its DC figures won't move after layout: OUT still sinks 339 to 582 uA at 0.15 V
       against an 85 uA row.
     - The peak drive rows state what the block delivers with its inputs overdriven and OUT
       0.15 V from its rail: at least 560 uA sunk and 1340 uA sourced, the least of the nine
       points at 1.2 and 1.08 V and of the crossings study at 1.08 V, rounded down to 10 uA,
       judged at 1.08 and 1.2 V. Both least figures are at ss, 125 C and 1.08 V, the logic
       libraries' slow corner, which the study leaves out. The design is not weakened.
     - ``signoff sim`` of every bench on a patched copy (2026-12-26): the halved NMOS sinks
       281.6 to 582.3 uA and fails the sink row at 17 of 18 points; only ff, -40 C, 1.2 V holds.
       ``tests/test_faults.py`` holds the patched copy under the row at ss, 125 C, 1.2 V and
       the clean copy over it at ss, 125 C, 1.08 V. After extraction the entry ``output_nmos_halved_sink`` catches it, 281.6
       to 582.3 uA at the 18 points with only ff, -40 C, 1.2 V holding, and the clean block
       sinks 563.1 uA at worst (``signoff run signoff/opamp_ab.toml``, 2026-12-26).
   * - R18
     - medium
     - With the shield bypassed, a review found psrr_10k 56.4 dB at worst against 57.5 dB with
       it, while the decisions credited the shield with the supply-rejection repair.
     - psrr_10k measured at the nine points with and without the shield. The shield is kept,
       and ``doc/decisions.rst`` and ``doc/sizing.rst`` give what it adds now.
     - ``signoff sim`` of the ``psrr`` bench on the schematic and on a copy with XSH removed
       and x joined to the diode-side cascode's drain (2026-12-25): 48.2 dB at worst without
       the shield against 59.9 dB with it, and 45.6 against 53.1 dB at 1.08 V, so the locked
       row needs it. The same bypass on the first repair's sizes gave 46.3 against 57.5 dB in
       an AC run of the follower. The review's drop of 1.1 dB is close to what one of the
       shield's three fingers with its drain on its source costs on the repaired design,
       58.64 against 59.87 dB (``tests/faults/draw_shield_drain_on_source.patch``,
       2026-12-26), so the review's bypass was probably that change of its random draw, which
       leaves the shield working on two fingers. Both readings are patches without a fault
       entry (``doc/sizing.rst``); the joined one fails psrr_10k.
   * - R19
     - high
     - Drive rows set from the worst figure less a band would offer 1.17 mA sourced, while the
       follower before the output-stage repair had -0.37 dB of gain margin with 500 uA sourced
       at ss, -40 C.
     - The rated DC load stays 100 uA either way, held by the stability rows. The peak drive
       rows say that they hold only with the inputs overdriven and are not a rated load, and
       ``doc/sizing.rst`` gives the gain margin from 100 uA up to the source row's 1340 uA.
     - ``signoff sim`` of ``loop`` with ``--at iload_ua`` from 100 to 1340 uA sourced and 150 to
       560 uA sunk, with ``signoff/opamp_ab.toml`` and ``signoff/opamp_ab_routed.toml``
       (2026-12-26): on the repaired design the least gain margin rises from 8.14 dB at 100 uA
       to 12.37 dB at 1340 uA sourced (7.23 to 10.94 dB with the estimate), and 12.00 dB at
       1.32 V. A scratch 10 mV step with 1340 uA sourced overshoots by 0.1 % at ff, -40 C and
       doesn't ring. No row judges loads above 100 uA. Not covered yet: loads above 100 uA on
       the extracted block.
   * - R20
     - high
     - At 1.08 V the schematic misses a locked row at a slow corner, and a first-stage device
       leaves saturation there, which the nine points at 1.2 V can't show.
     - The crossings study (``signoff/crossings.study.toml``, ``make crossings``) runs
       ``loop`` at rest and under load, ``psrr``, ``swing``, ``load_step`` and ``drive`` at 20
       crossings from 1.08 to 1.32 V, on the schematic and on the schematic with the routing
       estimate, before the layout. Every miss is listed in ``signoff/pending`` as
       ``rapt:crossing:NAME``.
     - ``make crossings`` (2026-12-25): psrr_10k was 45.3 dB at ss, -40 C and 1.08 V before the
       output-stage repair, with the tail source of the input pair 38.7 mV inside its triode
       region. The pair at 0.5 um brings it to 53.1 dB, and ``psrr_10k_1v08`` holds it in
       sign-off (R21). The tail source is still under its knee at ss and 1.08 V (-22.1 mV at
       27 C, ``doc/sizing.rst``), a listed headroom miss. The table writer's verdicts, worst
       picks and refusals of a missing or garbled run are held by ``tests/test_crossings.py``.
       Not covered yet: the study on the extracted block.
   * - R21
     - medium
     - ``at`` holds the supply, the temperature and the deck's parameters, not a MIM corner, so a
       row at ss with ``at = {temp = -40}`` reads the cap wcs figure while the crossing with cap
       bcs is worse.
     - A crossing miss at a locked corner becomes a row of the project's own with ``at`` on the
       supply. A miss that needs sf, fs or the other MIM corner becomes a project corner only if
       CI stays within 60 minutes with it, and is listed otherwise.
     - ``signoff/opamp_ab.toml`` holds ``gain_margin_supply`` (1.08 and 1.32 V, every load),
       ``psrr_10k_1v08`` and ``slew_1v08`` for the misses that the study found at tt, at ss
       with cap wcs and at ff with cap bcs. After the repair ``make crossings`` (2026-12-25)
       finds one miss, the slew rate at ss, -40 C, cap wcs and 1.08 V (7.82 V/us, 7.60 V/us
       with the estimate), which ``slew_1v08`` judges; the bias repair mends it (8.33 V/us
       extracted, ``signoff run``, 2026-12-26, ``doc/decisions.rst``). No miss
       needs sf, fs or the other MIM corner, so no project corner was added. The least margins
       of the loop with the estimate are at crossings no row holds: the phase margin at rest is
       57.3 deg at ss, -40 C, cap bcs and 1.08 V, and the gain margin 6.98 dB at ss, -40 C, cap
       bcs and 1.2 V with 50 uA sourced (``doc/crossings.rst``).
   * - R22
     - medium
     - A row has one limit, so at 1.08 V the swing-high row reads 0.98 to 1.03 V against 1.05 V
       while the output still reaches within 0.15 V of VDD.
     - ``swing`` also prints ``high_below_vdd_v``, the high end's distance below VDD, from the
       supply it records beside the sweep. The study reads the swing rows from each rail
       (0.15 V above VSS, 0.15 V below VDD), and the locked row still reads ``out_high_v`` at
       1.2 V.
     - ``tests/test_swing.py``: the same transfer at 1.08 and 1.32 V moves only the distance
       below VDD, a supply that moves during the sweep fails, and the bench at tt prints
       VDD less the high end. ``make crossings`` (2026-12-25): the high end is 0.045 to
       0.090 V below VDD at every crossing.
   * - R23
     - medium
     - The ``drive`` bench held OUT at a fixed 1.05 V, so at 1.08 V it measured OUT 30 mV below
       VDD and read 297 to 488 uA sourced.
     - ``drive`` holds OUT at 0.15 V and at VDD - 0.15 V, one copy run twice, which is 1.05 V at
       1.2 V, so the nine points read as before (673 and 1561 uA at ss, 125 C on the first
       repair's sizes, 678 and 1571 uA after the output-stage repair).
     - ``tests/test_drive.py`` holds both figures to C dV/dt of a 1 nF load through the same
       levels, at 1.2 V and at 1.08 V (ss, 125 C after the output-stage repair: 1346 uA sourced
       by the bench against 1320 uA slewing). ``make crossings`` (2026-12-25): 1410 uA sourced and
       597 uA sunk at worst after the output-stage repair.
   * - R24
     - high
     - At ff, cap bcs, 125 C and 1.32 V the quiescent current is 148.5 uA nominal, and 7 of 30
       mismatch samples draw more than 150 uA (158.2 uA at most), because the output stage's
       standing current follows VDD.
     - The bias repair (``doc/decisions.rst``): IBIAS enters through a cascode diode whose gate
       cascodes the NMOS output that feeds the PMOS bias diode, so the PMOS bias currents no
       longer run 8 to 50 % over their unit and no longer follow VDD. The output stage's rise
       from 1.2 to 1.32 V at ff, 125 C falls from 7.4 to 4.8 uA (``rapt opcheck``). The study
       keeps the crossing ff, cap bcs, 125 C, 1.32 V and the row ``iq_mismatch``.
     - ``make crossings`` (2026-12-26): every one of the 30 samples holds, 145.4 uA at most on
       the extracted layout and 145.5 uA on the schematic, with 139.9 uA nominal (before the
       repair 11 of 30 extracted samples missed, 158.1 uA at most). Iq at 1.2 V is 134.7 uA at worst after
       extraction (ff, 125 C), against the 142 uA target.
   * - R25
     - high
     - At ss, cap wcs, -40 C and 1.08 V, psrr_10k falls to 47.4 dB with 50 uA sunk and 43.9 dB
       with 100 uA sunk, because the floating class-AB PMOS falls inside its knee and ties node
       a to b. The psrr bench had no load.
     - The psrr bench takes the loop bench's DC load ``iload_ua``. Sign-off judges
       ``psrr_10k_loaded`` (1.2 V) and ``psrr_10k_1v08_loaded`` (1.08 V) with 50 and 100 uA
       sourced and sunk at the nine points, and the study judges ``psrr_10k_loaded`` at every
       crossing. The bias repair mends every miss but three points at ss, 1.08 V while
       sinking. Those are out of reach of this topology, because node b can't be low enough for
       the floating PMOS there and high enough for the fold at ff, 125 C; three attempts are
       recorded in ``doc/decisions.rst`` and in the row's ``out_of_reach``.
     - ``tests/test_psrr.py`` runs the bench with 100 uA sunk at the failing point and holds the
       square-wave figure to the AC figure within 0.5 dB (45.21 against 45.36 dB). ``signoff
       run`` (2026-12-26):
       ``psrr_10k_1v08_loaded`` misses at 3 of its points, 45.21 dB at worst, and
       ``psrr_10k_loaded`` holds (59.0 dB). ``make crossings`` (2026-12-26): the same miss at
       ss, -40 C, 1.08 V with either MIM corner (45.20 dB), and fs, 125 C, 1.08 V now holds.
       Listed in ``signoff/pending``.
   * - R26
     - medium
     - The loop bench held OUT at 0.5 V, so no row saw the gain margin about 1 dB lower with
       OUT near the bottom of its swing under a sourced load.
     - The loop bench takes the output level ``vout``, held by a DC source in series with the
       feedback path while the inputs stay at 0.5 V. Sign-off judges ``phase_margin_swing``
       and ``gain_margin_swing`` with OUT at 0.15 V and at VDD - 0.15 V, with 50 and 100 uA
       sourced and sunk, at the nine points, and the study at every crossing.
     - ``tests/test_loop_bench.py`` holds the bench at OUT 0.15 V to the follower with its
       input at 0.15 V within 0.5 dB of gain margin. After the bias repair the least gain
       margin across the output range is 6.77 dB on the extracted block at the nine points
       (tt, -40 C, OUT at 0.15 V, 100 uA sourced; ``signoff run``, 2026-12-26) and 6.16 dB
       at the crossings (ss, -40 C, cap bcs, 1.2 V, 100 uA sourced; ``make crossings``), so the
       rows hold with the loaded rows at OUT 0.5 V (7.39 dB).
   * - R27
     - medium
     - The datasheet omitted the input range, the DC gain's load and level, the droop's edge
       and the 1.08 V supply rejection under mismatch.
     - Each is now stated in the datasheet.
     - No test or run covers it.
