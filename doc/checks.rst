Own layout checks
=================

Besides the kit's DRC, which ``signoff`` runs, the project measures three things in every GDS
that it builds with its own KLayout Python code in ``rapt/rules/``. The guard-ring check is
described with the guard ring in ``doc/primitives.rst``. This page covers the other two, the
latch-up distance of rule LU.b and the spacing beside wide metal lines, and at its end the
ring that a laid-out block must draw around its cells.

Run the LU.b and wide-metal checks on a folder of GDS files:

.. code-block:: sh

   make check-rules                                  # on build/gds and build/blocks, after make views
   python3 -m rapt.cli check-rules build/gds         # the same, on any folder

``make`` and ``.ci/run`` call it on every cell of the sweep in ``build/gds`` and on the op-amp
in ``build/blocks``. Each cell is read flat, with its PCells and subcells
included, and each check prints at least one line for it. The command exits with 0 when every
cell passes, with 1 when any cell breaks a rule, and with 2 when a check can't run.

.. list-table::
   :header-rows: 1

   * - Input
     - Result
   * - Every cell passes or has nothing to judge
     - Exit 0, ``LU.b and wide-metal checks passed on N cells``
   * - A rule is broken in any cell
     - Exit 1, a line that contains ``LU.b violation`` or ``wide-metal violation`` for each
       place, worst first
   * - A missing or empty folder, a missing or garbled GDS, a GDS with no top cell or with
       more than one, or N+ Activ with an edge off the axes
     - Exit 2, with the reason on standard error

Latch-up distance (LU.b)
------------------------

Every part of an N+ Activ area outside an N-well must lie within 20 um of a substrate tie.
N+ Activ is Activ without pSD, and a substrate tie is p+ Activ (Activ under pSD) outside
every N-well that holds a contact covered by Metal1. P+ Activ with no contact, or whose
contacts have no Metal1, does not count as a tie.

For each N+ area the check finds the point that lies farthest from every tie, by the straight
(Euclidean) distance to the ties' edges. The search splits the area into boxes and drops every
box whose centre distance plus half its diagonal can't beat the best point found, so the
figure is exact to 1 nm. A cell that passes prints its largest distance and where it is:

.. code-block:: text

   pair_n_l1p0_w4p0_f4.gds: LU.b farthest N+ Activ from a substrate tie 3.980 um at (4.930, 4.440) um, within 20 um

A cell that fails prints each N+ area past the limit, with the nearest tie, largest first.
A cell with N+ Activ and no tie at all says so. A cell with no N+ Activ outside an N-well,
such as an N-well ring, a PMOS primitive or a capacitor array, has nothing for the rule to
judge, so it passes and prints ``LU.b no N+ Activ outside an N-well, nothing to judge``.

Every cell of the sweep passes. The largest distance is 10.980 um, in
``stack_n_w80p0l2p0f10_w27p0l0p5f4_x2`` (``make check-rules``, 2026-12-25), because every
NMOS device sits inside its own substrate ring.

Spacing beside wide metal
-------------------------

A line wider than a rule's width needs more space to its neighbours over a parallel run longer
than the rule's run. The check judges these classes of the kit's rules.

.. list-table::
   :header-rows: 1

   * - Rule
     - Layers
     - Line wider than
     - Parallel run above
     - Least spacing
   * - M1.e
     - Metal1
     - 0.3 um
     - 1 um
     - 0.22 um
   * - M2.e to M5.e
     - Metal2 to Metal5
     - 0.39 um
     - 1 um
     - 0.24 um
   * - M1.f to M5.f
     - Metal1 to Metal5
     - 10 um
     - 10 um
     - 0.6 um
   * - TM2.bR
     - TopMetal2
     - 5 um
     - 50 um
     - 5 um

The wide parts of a layer are found as the kit's deck finds them, by shrinking the metal by half
the rule's width and growing it back, so only the parts wider than the width remain. The
spacing is then measured between these parts and all metal of the layer, facing edge to facing
edge, where the two edges overlap by more than the run. A notch between two wide arms of one
shape counts as a spacing. Each violation is printed with its layer, rule, place, spacing and
run:

.. code-block:: text

   mirror_n_l1p0_w2p0_r1x4.gds: wide-metal violation: Metal2 M2.e spacing 0.230 um at (1.160, 2.210) um beside a line wider than 0.39 um over a run of 16.995 um, below 0.24 um

The violation with the largest shortfall against its limit comes first. For each class that
has a wide line but no violation, the check prints the least spacing found within five times
the limit, or that no neighbour lies that close. A cell with no line wide enough for any class
passes and says that there is nothing to judge. Every cell of the sweep passes. Its wide lines
are the Metal1 of the guard rings (0.36 um) and the Metal5 of the capacitor arrays. The least
spacing is 0.510 um, across the hole of the smallest substrate ring (``ring_sub_w0p51_h1p01``),
and 0.520 um in a transistor primitive (``stack_p_w4p0l1p0_w8p0l0p5f2_x2_sw``), from
``make check-rules`` on 2026-12-25.

Comparison with hand measurements
---------------------------------

Both checks were compared with distances read from the drawn coordinates of
``pair_n_l1p0_w4p0_f4``, and ``tests/test_latch_up.py`` and ``tests/test_wide_metal.py`` hold
the same figures on every run.

.. list-table::
   :header-rows: 1

   * - Check
     - Read from the drawing
     - Hand figure
     - Check
   * - LU.b
     - The ring's hole spans 0.46 to 11.78 um in y. The top corners of the lower row of N+ lie
       at y = 4.44 um, and the bottom corners of the upper row at y = 7.80 um, each 3.98 um
       from the nearer side of the hole. Every such corner from x = 4.44 to 14.335 um is
       farther than that from the hole's left side (0.46 um) and right side (18.315 um), and
       no N+ lies between the rows, where the hole's mid-line is.
     - 3.980 um, at the corner (4.930, 4.440) um among others
     - 3.980 um at (4.930, 4.440) um
   * - M1.e
     - The ring's left side spans x = 0.10 to 0.46 um, so it is 0.36 um wide. The Metal1
       column of the first joined net has its left edge at x = 1.37 um and runs from
       y = 1.605 to 6.575 um beside it.
     - 0.910 um over a run of 4.970 um
     - 0.910 um over 4.970 um at (0.460, 1.605) um

Comparison with the kit's DRC
-----------------------------

The planted faults below were also run through the kit's own ``run_drc.py`` on 2026-12-25. The
widened mirror track broke M2.e and no other rule, and the NMOS cascode without its ring broke
LU.b. The same run on two cells drawn as in the tests showed that the own checks are stricter
than the kit's deck in two places, which the rules' text supports.

- The kit's LU.b flags an N+ area only when no part of it lies within 20 um of a tie. An N+
  area whose far edge lies 20.1 um from the tie passed the kit's deck and fails the own check.
- The kit's M1.e measures with shielding, so a gap between two lines that are both wide is
  hidden by their own edges. Two 0.4 um Metal1 lines 0.20 um apart over 5 um passed the kit's
  deck and fail the own check, which measures without shielding.

Planted faults
--------------

``signoff/primitives.toml`` holds one planted fault for each check, each a patch in
``tests/faults/`` that sign-off applies to a copy before it runs ``make check-rules``.
``tests/test_rule_command.py`` applies the same patches to a copy and checks the messages.

.. list-table::
   :header-rows: 1

   * - Fault
     - What the patch does
     - Caught by
   * - ``substrate_ties_removed``
     - Clears the Activ of the substrate ring of every NMOS cascode, so the cell keeps its N+
       and has no tie
     - ``LU.b violation``
   * - ``mirror_track_widened``
     - Widens the IN track below the row of every current mirror from 0.3 to 0.4 um on Metal2,
       70 nm of it toward the next track, which leaves 0.23 um: below the 0.24 um of M2.e and
       above the 0.21 um of M2.b
     - ``wide-metal violation``

The primitives have no Metal1 pair closer than 0.22 um over a run above 1 um, so widening one
Metal1 line past 0.3 um would leave no neighbour too close. Their least Metal1 spacing over
such a run is 0.35 um (``pushpull_nw2p0l0p13_pw6p0l0p13f2``, read with KLayout's space check on
2026-12-25), so the wide-metal fault breaks the Metal2 class instead.

Guard ring of a block
---------------------

A block such as ``opamp_ab`` places the signed-off primitives as subcells, each inside its own
guard ring, and draws one substrate ring of its own around all of them in its top cell. That
ring is p+ Activ under pSD with Metal1 over it and contacts along it, as ``draw_ring`` draws
it. Run the ring check in block mode on a folder of block GDS files:

.. code-block:: sh

   python3 -m rapt.cli check-rings --block build/blocks

The block is read flat, and every ring in it is judged as a primitive's ring is
(``doc/primitives.rst``). The block must also hold one substrate ring whose hole contains every
other Activ, GatPoly and NWell shape of the block. A ring is an Activ shape with exactly one
hole, and a substrate ring lies in pSD and outside every N-well. An N-well that reaches into
the block's ring makes it a ring of neither kind, so the block reports that problem and the
missing block ring as well. Note that an NMOS gate inside the block's ring counts as inside a
substrate ring, so the check does not ask each NMOS device to have a ring of its own. The
output has the same form as without ``--block``, and the command ends with
``guard-ring check failed on N cells`` when any block fails.

.. list-table::
   :header-rows: 1

   * - Input
     - Result
   * - Every ring is whole and one substrate ring holds the rest of the block
     - Exit 0, ``NAME: rings whole``
   * - No substrate ring holds every other Activ, GatPoly and NWell shape
     - Exit 1, ``NAME: no closed substrate ring around the whole block``
   * - A ring breaks a rule that also holds without ``--block``, such as a stretch without
       contacts
     - Exit 1, the same line as without ``--block`` (``no contact for more than 1000 nm`` for
       the gap)
   * - No Activ and no GatPoly, because a block always holds transistors
     - Exit 1, ``NAME: no Activ and no GatPoly, but a block must hold transistors``
   * - A missing or empty folder, a missing or garbled GDS, or a GDS with no top cell or with
       more than one
     - Exit 2, with the reason on standard error

``make check-rings`` runs it on ``build/blocks``, where ``opamp_ab.gds`` passes. The planted
faults ``block_ring_removed`` and ``block_taps_removed`` in ``tests/faults`` take the op-amp's
own ring out, or its contacts, and sign-off holds the command to fail on each. The LU.b check
passes the block without its ring, because every NMOS primitive keeps a ring of its own, so
only this check catches that fault.
