Crossings study of opamp_ab
===========================

The specification judges ``opamp_ab`` at nine points: tt, ss with cap wcs and ff with cap bcs,
each at -40, 27 and 125 C, all at 1.2 V. The buffer is used on a die where it shares VDD with
sg13g2_stdcell logic, so it also sees the supply and the process crossings that the logic is
characterised at. The kit's libraries of sg13g2_stdcell for 1.2 V operation are characterised at
1.08 V (slow, 125 C), 1.2 V (typical, 25 C) and 1.32 V (fast, -40 C), so the study runs the
supply from 1.08 to 1.32 V. This page describes the study, how you run it, and what it found on
the schematic and on the schematic with the routing estimate. The op-amp is now laid out
(``doc/layout.rst``), but the study has not been run on its extracted netlist, so nothing on
this page is after extraction.

Running the study
-----------------

``make crossings`` runs every bench of the study at every crossing, twice. The first run
simulates the schematic (``signoff/crossings.toml``), the second the schematic with the routing
estimate beside it (``signoff/crossings_routed.toml``). Both include the study itself,
``signoff/crossings.study.toml``, which holds the crossings, the benches and the rows. The target
then writes the tables of this page into ``doc/crossings_table.rst`` and prints every miss.

.. code-block:: sh

   make crossings                 # 4 cores by default
   make crossings STUDY_CORES=6

On a clean clone with ``STUDY_CORES=6`` the whole target took 5 minutes (2026-12-25). The
study is never run by CI. ``signoff sim`` exits with 1 when a row misses, which the study
records and the target accepts. A run that can't finish leaves a figure out of
``spec/values.csv``, and the table's writer then stops with the row and the crossing that is
missing. Each run leaves its decks and logs under ``build/study/``.

The benches are the specification's own (``doc/benches.rst``): ``loop`` at rest and with a DC
load of 50 and 100 uA sourced and sunk, ``psrr``, ``swing``, ``load_step`` and ``drive``. The
offset bench is not part of the study.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Group
     - Crossings
     - Why
   * - Slow and cold
     - ss at -40 C with cap bcs and with cap wcs, at 1.08 V and 1.2 V
     - Least overdrive headroom, the slow logic supply, and both MIM corners on the same
       transistors
   * - Fast and hot at low supply
     - ff at 125 C and 1.08 V, with cap bcs and with cap wcs
     - Highest currents on the least supply
   * - Passives against transistors
     - ss with cap bcs and ff with cap wcs, at -40 and 125 C, at 1.2 V
     - The MIM corner opposite to the one that the nine points tie to each process
   * - Skewed processes
     - sf and fs at -40 and 125 C, at 1.08 V and 1.32 V, with typical MIM
     - NMOS and PMOS moving apart, which the class-AB control and the output stage are
       sensitive to
   * - Fast and cold at high supply
     - ff at -40 C and 1.32 V, with cap bcs
     - The fast logic corner
   * - Typical
     - tt at 27 C, at 1.08 V and 1.32 V, with typical MIM
     - The supply's ends alone

The crossing ss at -40 C with cap bcs at 1.2 V belongs to the first group and the third, and is
run once. That makes 20 crossings.

Rows at another supply
----------------------

The study judges the rows of the specification and of the datasheet, each with its own limit. A
test holds every limit of the study to the row of the same name in ``signoff/opamp_ab.toml`` or
in the locked limits.

The swing and drive rows are read from each rail, because a row has one limit and the locked
swing rows are written for 1.2 V. The lowest output must lie at most 0.15 V above VSS, and the
highest at most 0.15 V below VDD, which ``swing`` prints as ``high_below_vdd_v``. At 1.2 V that is
the locked 1.05 V. The ``drive`` bench holds OUT at 0.15 V and at VDD - 0.15 V, which is 1.05 V
at 1.2 V, so the nine points read as before. The other rows keep their limits at every supply,
the quiescent current's 150 uA included.

Routing estimate
----------------

Until the block is drawn, a routing estimate stands for the capacitance of its wiring. It is a
cell of its own, ``opamp_ab_routing``, that ``python3 -m rapt.cli build`` writes into
``build/blocks/opamp_ab_routing.spice`` from the table in ``rapt/blocks/opamp_ab.py``. The cell
connects to the block's inner nets by their hierarchical names (``xdut.f1``), so every bench
must name the block ``Xdut``. The study adds it to every deck through ``[spice] include``. The
estimate never enters the block's own netlist, and no figure from it is quoted as extracted.

.. list-table::
   :header-rows: 1

   * - Nets
     - Capacitance to VSS
   * - a, b, f1, f2
     - 40 fF each
   * - x
     - 30 fF
   * - xc, vgn, vgp
     - 20 fF each
   * - OUT, tail
     - 60 fF each
   * - b, a and f2 to OUT
     - 10 fF each

At tt, 27 C, the estimate beside the block gives the same loop figures as the same capacitors
placed inside a copy of the block (to 1e-4, ``tests/test_crossings.py``). On the repaired
sizes it lowers the phase margin there from 68.7 to 66.3 deg and the gain margin at rest from
11.32 to 10.20 dB (``signoff sim`` of ``loop`` with ``signoff/opamp_ab.toml`` and
``signoff/opamp_ab_routed.toml``, 2026-12-25).

Results
-------

The runs below are ``make crossings`` on 2026-12-25, after the output-stage repair
(``doc/decisions.rst``), and again on 2026-12-26 with the peak drive rows' limits (560 uA sunk and
1340 uA sourced, ``doc/decisions.rst``), which gave the same figures; the generated table is from
the second run. Every row holds at every crossing, on the schematic and with the routing estimate,
except the slew rate at ss, -40 C, cap wcs and 1.08 V: 7.82 V/us on the schematic and 7.60 V/us
with the estimate, against 8 V/us. The least drive figures are 596.6 uA sunk at sf, 125 C, 1.08 V
and 1410.0 uA sourced at fs, 125 C, 1.08 V. Before the repair the gain margin with 100 uA sourced
missed at all 20 crossings (3.85 dB at worst on the schematic, 2.77 dB with the estimate), and
psrr_10k missed at ss, -40 C and 1.08 V (45.3 dB). These misses sat at corners of the
specification, so ``signoff/opamp_ab.toml`` now judges them there with rows of the project's own at
1.08 and 1.32 V (``gain_margin_supply``, ``psrr_10k_1v08`` and ``slew_1v08``), and
``signoff/pending`` lists the slew row, which the schematic still misses. No miss needs sf, fs or
the other MIM corner, so no corner was added to sign-off.

Least margins
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least on the schematic
     - Least with the estimate
     - Where
   * - Gain margin under load
     - at least 6 dB
     - 7.78 dB
     - 6.98 dB
     - ss, -40 C, cap bcs, 1.2 V, 50 uA sourced
   * - Phase margin at rest
     - at least 55 deg
     - 60.6 deg
     - 57.3 deg
     - ss, -40 C, cap bcs, 1.08 V
   * - psrr_10k
     - at least 50 dB
     - 53.1 dB
     - 53.1 dB
     - ss, -40 C, 1.08 V, either MIM corner
   * - Slew rate
     - at least 8 V/us
     - **7.82 V/us (miss)**
     - **7.60 V/us (miss)**
     - ss, -40 C, cap wcs, 1.08 V

The least margins of the loop sit at ss, -40 C with cap bcs, a pairing that the nine points
never run: the slow transistors give the most loop gain near the non-dominant pair and the
small MIM gives the least compensation. The gain margin at rest is 9.45 dB or more on the
schematic and 8.69 dB or more with the estimate.

The slew rate at ss, -40 C and 1.08 V is set by the input range. The load step's input rises
to 0.65 V, near the top of the range at that supply, so the tail source runs into triode as the
tail node climbs and the tail current falls during the edge. The falling edge there slews at
11.4 V/us. ``doc/decisions.rst`` gives the attempts, and why the design keeps the tail that
misses by 0.2 to 0.4 V/us.

Gain margin while OUT sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sourcing starves the output NMOS and the floating class-AB PMOS. Runs of ``rapt opcheck`` with
``--load-ua 100`` (``python3 -m rapt.cli opcheck --corner C --temp T --vdd V --load-ua 100
--out FILE``, 2026-12-25) give these drain currents, each a finger, on the repaired sizes:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Output NMOS at rest
     - Output NMOS, 100 uA sourced
     - Floating PMOS at rest
     - Floating PMOS, 100 uA sourced
     - Gain margin, 100 uA sourced, schematic / estimate
   * - ss, -40 C, 1.2 V
     - 12.64 uA
     - 5.13 uA
     - 1.73 uA
     - 0.23 uA
     - 8.50 / 7.68 dB (cap wcs)
   * - ff, -40 C, 1.32 V
     - 24.78 uA
     - 12.78 uA
     - 1.65 uA
     - 0.40 uA
     - 8.09 / 7.14 dB
   * - tt, 27 C, 1.32 V
     - 22.72 uA
     - 11.95 uA
     - 1.70 uA
     - 0.40 uA
     - 8.87 / 7.98 dB
   * - tt, 27 C, 1.08 V
     - 14.51 uA
     - 6.59 uA
     - 1.88 uA
     - 0.31 uA
     - 8.96 / 8.17 dB

The floating PMOS still carries a quarter or less of its current at rest while OUT sources
100 uA, as before the repair. The direct Miller array on node A keeps the output PMOS's local
loop damped all the same, so the gain margin no longer follows that current.

Supply rejection at 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~~

psrr_10k is 53.1 dB at ss, -40 C and 1.08 V, with either MIM corner and with or without the
estimate, against 63.2 dB at the same corner and 1.2 V. The tail source of the input pair
(``xpb.xm10``) is still below its knee there (``rapt opcheck --vdd 1.08``, -16.5 mV at ss,
-40 C at rest), so the tail current follows VDD in part. The pair at 0.5 um needs less VSG than
before, which is what lifts the figure from 45.3 dB.

Headroom
~~~~~~~~

``rapt opcheck`` at 1.08 and 1.32 V with 100 uA (the runs above, and ``--vdd 1.08`` at the
nine points, ``doc/sizing.rst``) misses the 50 mV design target at these crossings:

.. list-table::
   :header-rows: 1

   * - Crossings
     - Device and state
     - Least margin
   * - ss and tt at 1.08 V
     - tail source ``xpb.xm10``, every state; floating PMOS ``xab.xp_1`` while sinking
     - -22.2 mV (ss, 27 C); -76.4 mV (ss, -40 C, 100 uA sunk)
   * - fs at 1.08 V
     - tail source ``xpb.xm10``, every state
     - -2.5 mV (-40 C) and 8.1 mV (125 C)
   * - sf at 1.08 V
     - tail source at -40 C at rest (42.8 mV); floating PMOS at -40 C
     - -18.5 mV (floating PMOS, -40 C, 100 uA sunk)
   * - ss, -40 C and 27 C, 1.2 V (points of the nine)
     - floating PMOS ``xab.xp_1`` while sinking 100 uA
     - 4.0 mV (-40 C) and 37.8 mV (27 C)
   * - ff, 125 C, 1.2 V (a point of the nine)
     - output-side fold cascode ``xfc.xu2_1`` while sourcing 100 uA
     - 39.3 mV

At 1.32 V every state at sf, fs, tt and ff keeps 61.2 mV or more.

What the study leaves out
-------------------------

- The offset, noise and common-mode range are not run at the crossings. The inputs stay at
  0.5 V at every supply.
- sf and fs run with the typical MIM only, and the hbt and resistor corners are not varied,
  because the block has neither device.
- The routing estimate is not an extraction. The study has yet to run on the extracted block
  (``rapt:study:crossings`` in ``signoff/pending``).
- ``rapt opcheck`` is not part of ``make crossings``. Its figures above name their commands.
- The ss crossings with cap bcs carry the least margins and are not judged in sign-off, because
  no corner of the specification pairs ss with cap bcs (``doc/design_review.rst``, R21).

Tables
------

.. include:: crossings_table.rst
