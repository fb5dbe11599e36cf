Crossings study of opamp_ab
===========================

The specification judges ``opamp_ab`` at nine points: tt, ss with cap wcs and ff with cap bcs,
each at -40, 27 and 125 C, all at 1.2 V. The buffer is used on a die where it shares VDD with
sg13g2_stdcell logic, so it also sees the supply and the process crossings that the logic is
characterised at. The kit's libraries of sg13g2_stdcell for 1.2 V operation are characterised at
1.08 V (slow, 125 C), 1.2 V (typical, 25 C) and 1.32 V (fast, -40 C), so the study runs the
supply from 1.08 to 1.32 V. This page describes the study, how you run it, and what it found on
the schematic, on the schematic with the routing estimate, and on the netlist extracted from the
layout (``doc/layout.rst``).

Running the study
-----------------

``make crossings`` runs every bench of the study at every crossing, three times. The first run
simulates the schematic (``signoff/crossings.toml``), the second the schematic with the routing
estimate beside it (``signoff/crossings_routed.toml``), and the third the netlist that
``signoff sim`` extracts from the layout (``signoff/crossings_extracted.toml``). All three
include the study itself, ``signoff/crossings.study.toml``, which holds the crossings, the
benches and the rows. The target then writes the tables of this page into
``doc/crossings_table.rst`` and prints every miss.

.. code-block:: sh

   make crossings                 # 4 cores by default
   make crossings STUDY_CORES=6

With ``STUDY_CORES=5`` on an otherwise idle machine the whole target took 44 minutes on the
design before the bias repair (2026-12-26), most of it in the psrr runs under load and the
100 us supply ramps. The study is never run by CI. ``signoff sim`` exits with 1 when a row misses, which the study
records and the target accepts. A run that can't finish leaves a figure out of
``spec/values.csv``, and the table's writer then stops with the row and the crossing that is
missing. Each run leaves its decks and logs under ``build/study/``.

The benches are those of sign-off (``doc/benches.rst``): ``loop`` at rest, with a DC load of 50
and 100 uA sourced and sunk, and with OUT held 0.15 V from either rail under those loads,
``psrr`` at rest and under the same loads, ``swing``, ``load_step``, ``drive`` and ``startup``.
The study adds ``overload``, which sign-off does not run. The offset bench is not part of the
study.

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
   * - Fast and hot at high supply
     - ff at 125 C and 1.32 V, with cap bcs
     - The greatest standing current in the output stage (finding R24)
   * - Typical
     - tt at 27 C, at 1.08 V and 1.32 V, with typical MIM
     - The supply's ends alone

The crossing ss at -40 C with cap bcs at 1.2 V belongs to the first group and the third, and is
run once. That makes 21 crossings.

Rows at another supply
----------------------

The study judges the rows of the specification and of the datasheet, each with its own limit. A
test holds every limit of the study to the row of the same name in ``signoff/opamp_ab.toml`` or
in the locked limits.

The swing and drive rows are read from each rail, because a row has one limit and the locked
swing rows are written for 1.2 V. The lowest output must lie at most 0.15 V above VSS, and the
highest at most 0.15 V below VDD, which ``swing`` prints as ``high_below_vdd_v``. At 1.2 V that is
the locked 1.05 V. The ``drive`` bench holds OUT at 0.15 V and at VDD - 0.15 V, which is 1.05 V
at 1.2 V, so the nine points read as before, and the loop bench's rows across the output range
hold OUT at the same two levels. The other rows keep their limits at every supply, the quiescent
current's 150 uA included.

Three rows are the study's own and run 30 fixed-seed mismatch samples at one crossing each, with
the limit of the row they repeat: ``iq_mismatch`` at ff, 125 C, cap bcs and 1.32 V, and
``gain_margin_mismatch`` and ``phase_margin_mismatch`` with 100 uA sourced at ss, -40 C, cap bcs
and 1.2 V. A table cell of such a row gives the worst sample and how many samples miss. The
extracted netlist numbers its devices apart from the schematic, so the same seed draws different
samples there, and the two runs' samples are not the same dice.

A phase reversal in the overload bench is a miss at any count (``overload_reversal``). The
recovery times, the kick of OUT against its input during an input edge and the start-up time of
a 100 us supply ramp are printed in rows without a limit, whose cell gives the greatest value.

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
``signoff/opamp_ab_routed.toml``, 2026-12-25). ``doc/sizing.rst`` sets the estimate net by net
against the extraction.

Results
-------

The runs below are ``make crossings`` on 2026-12-26, on the design of the bias repair
(``doc/decisions.rst``) as laid out. The schematic run was made with the same command as the
target's first run, and the target's other two runs and its table writer were then run on its
output. The extracted run holds every row that the two schematic runs hold, and misses the same
row at the same crossings:

- ``psrr_10k_loaded`` while OUT sinks at 1.08 V: 45.20 dB with 100 uA and 48.68 dB with 50 uA
  at ss, -40 C with either MIM corner. The three runs agree to 0.01 dB, because wiring
  capacitance hardly moves a 10 kHz figure. This is the miss of ``psrr_10k_1v08_loaded`` at the
  nine points, which is out of reach of this topology (``doc/decisions.rst``).

The bias repair mended the other misses of the study before it. ``iq_mismatch`` at ff, 125 C,
cap bcs and 1.32 V holds in all 30 samples, 145.4 uA at most on the extracted layout and 145.5 uA
on the schematic, with 139.9 uA nominal, where 11 of 30 extracted samples drew more than 150 uA
before (158.1 uA at most, 148.5 uA nominal). The slew rate at ss, -40 C, cap wcs and 1.08 V is
8.33 V/us extracted, 8.42 V/us on the schematic and 8.23 V/us with the estimate (7.66, 7.82 and
7.60 V/us before), and ``psrr_10k_loaded`` at fs, 125 C and 1.08 V holds (49.69 dB before).

No phase reversal was seen, and every start-up met its row. The sf and fs crossings and the
other MIM corner add no miss of their own. ``signoff/pending`` lists the miss with its figures.

Least margins
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - With the estimate
     - Extracted
     - Where
   * - Gain margin under load
     - at least 6 dB
     - 7.55 dB
     - 6.68 dB
     - 6.74 dB
     - ss, -40 C, cap bcs, 1.2 V, 100 uA sourced
   * - Gain margin, OUT 0.15 V from a rail, under load
     - at least 6 dB
     - 6.89 dB
     - 6.06 dB
     - 6.16 dB
     - ss, -40 C, cap bcs, 1.2 V, OUT at 0.15 V, 100 uA sourced (50 uA on the schematic)
   * - Gain margin, 30 samples, 100 uA sourced
     - at least 6 dB
     - 7.03 dB
     - 6.16 dB
     - 6.24 dB
     - ss, -40 C, cap bcs, 1.2 V
   * - Phase margin at rest
     - at least 55 deg
     - 59.9 deg
     - 56.6 deg
     - 58.7 deg
     - ss, -40 C, cap bcs, 1.08 V
   * - Phase margin, OUT 0.15 V from a rail, under load
     - at least 55 deg
     - 64.4 deg
     - 61.6 deg
     - 63.1 deg
     - ss, -40 C, cap bcs, 1.2 V, OUT at 0.15 V, 50 uA sourced
   * - psrr_10k at rest
     - at least 50 dB
     - 54.5 dB
     - 54.5 dB
     - 54.5 dB
     - ss, -40 C, cap wcs, 1.08 V
   * - psrr_10k under load
     - at least 50 dB
     - **45.2 dB (miss)**
     - **45.2 dB (miss)**
     - **45.2 dB (miss)**
     - ss, -40 C, 1.08 V, 100 uA sunk, either MIM corner
   * - Iq, 30 samples
     - at most 150 uA
     - 145.5 uA
     - 145.5 uA
     - 145.4 uA
     - ff, 125 C, cap bcs, 1.32 V
   * - Slew rate
     - at least 8 V/us
     - 8.42 V/us
     - 8.23 V/us
     - 8.33 V/us
     - ss, -40 C, cap wcs, 1.08 V
   * - Start-up after a 1 us ramp
     - at most 5 us
     - 0.95 us
     - 0.95 us
     - 0.95 us
     - ss, -40 C, cap bcs, 1.08 V
   * - Start-up after the IBIAS step
     - at most 2 us
     - 0.18 us
     - 0.19 us
     - 0.19 us
     - ss, -40 C, cap wcs, 1.08 V

The rows without a limit read, on the extracted layout: start-up after a 100 us ramp at
87.0 us at most (ss, -40 C, 1.08 V, where OUT follows the ramp until VDD is high enough),
recovery of the follower from 0.9 V in 61.5 ns, of the inverter from VDD in 144.3 ns and from
VSS in 125.1 ns, and a kick against the input during a 5 ns input edge of 6.2 mV at most (the
crossing of each is in the tables below).

The least margins of the loop sit at ss, -40 C with cap bcs, a pairing that the nine points
never run: the slow transistors give the most loop gain near the non-dominant pair and the
small MIM gives the least compensation. The bias repair holds the tail current there at its
unit, where it had run about 5 % lower, so gm1 and the loop gain near the non-dominant pair are
a little higher, and the least gain margins there are 0.3 to 0.4 dB lower than before the
repair: 6.74 dB under load (7.06 dB before) and 6.16 dB with OUT at 0.15 V (6.50 dB before) on the
extracted layout. The gain margin at rest is 8.61 dB or more extracted, at ss, -40 C, cap bcs and
1.08 V (9.01 dB or more before). Note also that the loop's DC gain away from 0.5 V is lower than
at 0.5 V, because the output NMOS leaves saturation with OUT at 0.15 V under a sunk load. No row judges the gain away from 0.5 V, and the swing rows bound the
same loss as a 1 % gain error with the 10 kOhm load.

Gain margin while OUT sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sourcing starves the output NMOS and the floating class-AB PMOS. Runs of ``rapt opcheck`` with
``--load-ua 100`` (``python3 -m rapt.cli opcheck --corner C --temp T --vdd V --load-ua 100
--out FILE``, 2026-12-25) gave these drain currents, each a finger, on the sizes of the
output-stage repair, before the bias repair. They were not repeated on the present sizes.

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

At rest, psrr_10k is 54.5 dB at ss, -40 C and 1.08 V, with either MIM corner and in all three
runs, against 70.0 dB at the same corner and 1.2 V. The tail source of the input pair is below
its knee there (``rapt opcheck --vdd 1.08``, -26.3 mV at ss, -40 C at rest), so the tail current
follows VDD in part.

While OUT sinks, the figure falls at every crossing at 1.08 V, most at ss, -40 C (54.5 to
45.2 dB with 100 uA). There the floating class-AB PMOS (``xab.xp_1``) is in triode while sinking,
-77.5 mV with 100 uA (``rapt opcheck --corner ss --temp -40 --vdd 1.08 --load-ua 100 --state
sink``, 2026-12-26), which ties node a to node b, so the output PMOS's gate no longer follows VDD
and the top mirror's output sees the ripple across its drain. Before the bias repair the hot
crossings at 1.08 V lost 6 to 7 dB while sinking and fs, 125 C missed at 49.69 dB. The repair took
the PMOS bias currents off VDD, and fs, 125 C now reads 54.0 dB or more while sinking. The
mechanism, why the cold miss is out of reach and the three attempts are in
``doc/decisions.rst`` (finding R25).

Quiescent current at 1.32 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff, 125 C and cap bcs, Iq rises from 134.7 uA at 1.2 V to 139.9 uA at 1.32 V, and 30 mismatch
samples there draw 136.5 to 145.4 uA on the extracted layout. ``rapt opcheck`` at rest at both
supplies (2026-12-26) puts 4.8 uA of the rise in the output stage, 51.3 uA at 1.2 V and 56.1 uA
at 1.32 V. Before the bias repair the rise was 8.7 uA, 7.4 uA of it in the output stage, because
the PMOS bias currents, the tail's among them, followed VDD through the drain of the NMOS output
that feeds the PMOS bias diode, and the tail's growth lowered the floating current, which raises
the output stage's standing current (finding R24). The rest of the output stage's rise comes from
its own output conductance, because the class-AB loop sets its gate voltages and not its drain
voltages.

Headroom
~~~~~~~~

``rapt opcheck`` at 1.08 V and with 100 uA (``--vdd 1.08``, ``--load-ua 100`` and both at the
nine points, and ``--corner sf --corner fs --vdd 1.08 --load-ua 100``, 2026-12-26) misses the
50 mV design target at these crossings:

.. list-table::
   :header-rows: 1

   * - Crossings
     - Device and state
     - Least margin
   * - ss and tt at 1.08 V
     - tail source (the tail devices of ``xpb``), every state; floating PMOS ``xab.xp_1`` in most
       states, worst while sinking; at ss, -40 C also the shield ``xsh``, the floating NMOS
       ``xab.xn`` and the feed of the NMOS class-AB stack (12.8, 3.2 and 20.2 mV)
     - -27.0 mV (ss, 27 C); -77.5 mV (ss, -40 C, 100 uA sunk)
   * - ff, 125 C, 1.08 V (a point of the nine)
     - output-side fold cascode ``xfc.xu2_1`` while sourcing 100 uA
     - 31.7 mV
   * - fs at 1.08 V
     - tail source, every state; floating PMOS at -40 C and at 27 C while sinking; output-side
       fold cascode at 125 C while sourcing 100 uA (46.1 mV)
     - -5.6 mV (tail, -40 C) and 0.7 mV (floating PMOS, -40 C, 100 uA sunk)
   * - sf at 1.08 V
     - tail source at -40 and 27 C, every state (39.3 mV); floating PMOS at -40 C and at 27 C
       while sinking
     - -18.3 mV (floating PMOS, -40 C, 100 uA sunk)
   * - ss, -40 C and 27 C, 1.2 V (points of the nine)
     - floating PMOS ``xab.xp_1`` while sinking 100 uA
     - 9.8 mV (-40 C) and 39.4 mV (27 C)
   * - ff, 125 C, 1.2 V (a point of the nine)
     - output-side fold cascode ``xfc.xu2_1`` while sourcing 100 uA
     - 39.1 mV

At 1.32 V with 100 uA (``--corner sf --corner fs --corner tt --corner ff --vdd 1.32 --load-ua
100``) every state keeps 50 mV or more but the output-side fold cascode at ff, 125 C while
sourcing, 45.8 mV, as at 1.2 V.

What the study leaves out
-------------------------

- The offset, noise and common-mode range are not run at the crossings. The inputs stay at
  0.5 V at every supply, apart from the overload bench.
- sf and fs run with the typical MIM only, and the hbt and resistor corners are not varied,
  because the block has neither device.
- Sign-off extracts capacitance only, so the extracted run has no wiring resistance.
- The routing estimate's run is kept beside the extracted one for comparison. The inverter of
  the overload bench runs without the estimate, which reaches the block only as ``Xdut``.
- ``rapt opcheck`` is not part of ``make crossings``. Its figures above name their commands.
- The ss crossings with cap bcs carry the least margins and are not judged in sign-off, because
  no corner of the specification pairs ss with cap bcs (``doc/design_review.rst``, R21).

Tables
------

.. include:: crossings_table.rst
