Crossings study of opamp_ab
===========================

The specification judges ``opamp_ab`` at nine points: tt, ss with cap wcs and ff with cap bcs,
each at -40, 27 and 125 C, all at 1.2 V. The buffer is used on a die where it shares VDD with
sg13g2_stdcell logic, so it also sees the supply and the process crossings that the logic is
characterised at. The kit's libraries of sg13g2_stdcell for 1.2 V operation are characterised at
1.08 V (slow, 125 C), 1.2 V (typical, 25 C) and 1.32 V (fast, -40 C), so the study runs the
supply from 1.08 to 1.32 V. This page describes the study, how you run it, and what it found on
the schematic and on the schematic with the routing estimate. The op-amp layout is not drawn
yet, so nothing on this page is after extraction.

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
placed inside a copy of the block (to 1e-4), and it lowers the phase margin from 74.2 to
70.9 deg and the gain margin from 8.59 to 7.66 dB (``tests/test_crossings.py``, run on
2026-12-25).

Results
-------

On the schematic, every row holds at every crossing except two. The gain margin with OUT
sourcing 100 uA misses at all 20 crossings, and with 50 uA sourced at 6 of them. psrr_10k
misses at ss, -40 C and 1.08 V. With the routing estimate the same rows miss, and the gain
margin with 50 uA sourced misses at 13 crossings. Each miss is listed in ``signoff/pending`` as ``rapt:crossing:NAME`` for the
output-stage repair.

Gain margin while OUT sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The least gain margin on the schematic is 3.85 dB, at ss, -40 C and 1.2 V with cap wcs and
100 uA sourced. With the routing estimate it is 2.77 dB there. At rest every crossing keeps
7.92 dB or more on the schematic and 7.00 dB or more with the estimate. The phase margin rises
as the load grows and never warns of this.

Sourcing starves the output NMOS and the floating class-AB PMOS. Runs of ``rapt opcheck`` with
``--load-ua 100`` (``python3 -m rapt.cli opcheck --corner C --temp T --vdd V --load-ua 100
--out FILE``, one a crossing, on 2026-12-25) give these drain currents, each a finger:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Output NMOS at rest
     - Output NMOS, 100 uA sourced
     - Floating PMOS at rest
     - Floating PMOS, 100 uA sourced
     - Gain margin, 100 uA sourced
   * - ss, -40 C, 1.2 V
     - 11.04 uA
     - 5.11 uA
     - 3.13 uA
     - 0.49 uA
     - 3.85 dB (cap wcs)
   * - ff, -40 C, 1.32 V
     - 22.88 uA
     - 12.90 uA
     - 3.11 uA
     - 0.88 uA
     - 4.76 dB
   * - tt, 27 C, 1.32 V
     - 21.04 uA
     - 12.00 uA
     - 3.18 uA
     - 0.86 uA
     - 4.84 dB
   * - tt, 27 C, 1.08 V
     - 12.87 uA
     - 6.51 uA
     - 3.44 uA
     - 0.65 uA
     - 5.14 dB

With 100 uA sourced the floating PMOS carries a quarter or less of its current at rest, and
its transconductance falls with it. The design review's runs (finding R16) found node b setting
the margin in this state. The routing estimate, which loads b, a and f2, costs 0.76 to 1.12 dB
of gain margin with 100 uA sourced at every crossing.

Supply rejection at ss, -40 C and 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

psrr_10k is 45.3 dB there, with either MIM corner and with or without the estimate, against
60.4 dB at the same corner and 1.2 V. ``rapt opcheck --corner ss --temp -40 --vdd 1.08
--load-ua 100`` finds the tail source of the input pair (``xpb.xm10``, one finger of the PMOS
bias mirror that feeds the tail) at a VDS of 0.061 V against its knee at 0.100 V, so it is
38.7 mV inside its triode region. The input pair sits at 0.5 V, the slow cold PMOS needs its
largest VSG there, and the tail's source is VDD, so the tail current follows VDD. The same
device is below its knee, though the row still holds, at tt and fs at 1.08 V (-12.8 mV at tt,
-26.9 and -36.4 mV at fs, -40 and 125 C). At fs, -40 C and 1.08 V psrr_10k is 50.66 dB, inside
the row by 0.66 dB and under the 53 dB design target.

Headroom
~~~~~~~~

The runs of ``rapt opcheck`` above cover every crossing at rest and with 100 uA sourced and
sunk. The design target of 50 mV (``doc/sizing.rst``) is missed at these:

.. list-table::
   :header-rows: 1

   * - Crossings
     - Device and state
     - Least margin
   * - ss, -40 C, 1.08 V
     - tail source ``xpb.xm10``, every state; floating PMOS ``xab.xp_1`` while sinking 100 uA
     - -38.7 mV; -75.1 mV
   * - sf, fs and tt at 1.08 V; ff at 125 C and 1.08 V
     - tail source ``xpb.xm10``, every state
     - -36.4 mV (fs, 125 C) to 27.2 mV (ff, 125 C)
   * - sf, -40 C, 1.08 V
     - floating PMOS ``xab.xp_1`` while sinking 100 uA
     - -13.3 mV
   * - ss, -40 C, 1.2 V (a point of the nine)
     - floating PMOS ``xab.xp_1`` while sinking 100 uA
     - 13.7 mV
   * - ff, 125 C, 1.2 V (a point of the nine)
     - output-side fold cascode ``xfc.xu2_1`` while sourcing 100 uA
     - 39.6 mV

The two points of the nine fail only with 100 uA, twice the load of the last repair's headroom
target. The other crossings at 1.2 V and 1.32 V keep 55.4 mV or more in every state.

Near misses
~~~~~~~~~~~

With the routing estimate the slew rate at ss, -40 C, 1.08 V with cap wcs is 8.93 V/us against
8, and the phase margin at rest at ss, -40 C, 1.08 V with cap bcs is 61.3 deg against 55. The
routing estimate moves no DC figure, so swing, drive, gain and Iq read the same in both runs.

What the study leaves out
-------------------------

- The offset, noise and common-mode range are not run at the crossings. The inputs stay at
  0.5 V at every supply.
- sf and fs run with the typical MIM only, and the hbt and resistor corners are not varied,
  because the block has neither device.
- The routing estimate is not an extraction. The study runs again on the extracted block once
  the layout exists (``rapt:study:crossings`` in ``signoff/pending``).
- ``rapt opcheck`` is not part of ``make crossings``. Its figures above name their commands.

Tables
------

.. include:: crossings_table.rst
