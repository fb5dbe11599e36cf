Datasheet of opamp_ab
=====================

``opamp_ab`` is a two-stage op-amp with a class-AB push-pull output for IHP SG13G2 at 1.2 V.
It drives 5 pF and shares its supply with sg13g2_stdcell logic. The block is sized at schematic
level and its layout is not drawn yet, so every figure on this page is from the schematic and
none is signed off. ``signoff run signoff/opamp_ab.toml`` ends in ``SIGNOFF OPEN`` until the
layout exists and every row holds on its extracted netlist.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.2 V, shared with the logic
   * - VSS
     - supply
     - Ground and substrate
   * - INP, INN
     - input
     - Non-inverting and inverting inputs, biased at 0.5 V in every bench
   * - OUT
     - output
     - Drives 5 pF, rated for a DC load of up to 100 uA sourced or sunk
   * - IBIAS
     - input
     - 5 uA reference current into the block, from a source on VDD

Specification
-------------

The rows below are the locked specification. Each must hold at tt, at ss with cap wcs and at
ff with cap bcs, each at -40, 27 and 125 C. The figures are the worst of the nine points from
``signoff run signoff/opamp_ab.toml`` on 2026-12-25 (``build/signoff/opamp_ab/spec/table.md``),
which simulates the schematic while the layout is missing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
     - Status
   * - DC gain
     - at least 60 dB
     - 64.5 dB
     - ff, 125 C
     - met on the schematic
   * - GBW
     - at least 10 MHz
     - 12.84 MHz
     - ss, 125 C
     - met on the schematic
   * - Phase margin
     - at least 55 deg
     - 69.2 deg
     - ff, -40 C
     - met on the schematic
   * - PSRR at 10 kHz
     - at least 50 dB
     - 57.5 dB
     - ss, 125 C
     - met on the schematic
   * - Lowest output (5 pF and 10 kOhm to 0.6 V)
     - at most 0.15 V
     - 0.125 V
     - ff, 125 C
     - met on the schematic
   * - Highest output (5 pF and 10 kOhm to 0.6 V)
     - at least 1.05 V
     - 1.103 V
     - ff, 125 C
     - met on the schematic
   * - Quiescent current, IBIAS included
     - at most 150 uA
     - 136.8 uA
     - ff, 125 C
     - met on the schematic
   * - PSRR at 1 MHz (stretch)
     - at least 20 dB
     - 47.9 dB
     - ss, 125 C
     - met on the schematic
   * - Offset sigma over 30 samples (stretch)
     - at most 4 mV
     - 1.14 mV
     - tt, 27 C
     - met on the schematic

Datasheet limits of the project
-------------------------------

The rows below are datasheet limits of the project. They are not part of the locked
specification, which they leave unchanged, and ``signoff/opamp_ab.toml`` judges them like the
locked rows at the same nine points. The transient rows come from the ``load_step`` bench
(follower at 0.5 V with 5 pF), and the two current rows from the ``drive`` bench, which holds
OUT with a source and puts 0.2 V between the inputs. The figures are from the same run as the
table above.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst on the schematic
     - Where
     - Status
   * - Slew rate, the lesser of the rising and falling input steps
     - at least 8 V/us
     - 11.52 V/us
     - ss, -40 C
     - met on the schematic
   * - Settling to 1 % of the droop after a 50 uA load step
     - at most 300 ns
     - 95.4 ns
     - ss, 125 C
     - met on the schematic
   * - Droop for a 50 uA load step
     - at most 30 mV
     - 17.2 mV
     - ss, 125 C
     - met on the schematic
   * - Current that OUT sinks at 0.15 V, inputs steered
     - at least 85 uA
     - 673 uA
     - ss, 125 C
     - met on the schematic
   * - Current that OUT sources at VDD - 0.15 V (1.05 V), inputs steered
     - at least 85 uA
     - 1561 uA
     - ss, 125 C
     - met on the schematic
   * - Phase margin with 50 and 100 uA sourced and sunk
     - at least 55 deg
     - 73.1 deg
     - ff, -40 C, 50 uA sunk
     - met on the schematic
   * - Gain margin at rest and with 50 and 100 uA sourced and sunk
     - at least 6 dB
     - 3.85 dB
     - ss, -40 C, 100 uA sourced
     - missed on the schematic

Each current row is 45 uA into the 10 kOhm load at the swing end and 40 uA to slew 5 pF at
8 V/us, the output current budget of finding R11 of the Design review of the RAPT plan.

OUT is rated for a DC load of up to 100 uA either way, and the two stability rows judge the
follower's loop with that load, because the phase margin at rest does not show the gain margin
falling while OUT sources. Their figures are from ``signoff sim signoff/opamp_ab.toml loop
--schematic``, run on 2026-12-25. The gain margin misses with 100 uA sourced at all nine points
(3.85 to 5.78 dB) and with 50 uA sourced at three of them (5.47 dB at ss, -40 C, the least), so
the rated load is not met yet. ``doc/sizing.rst`` gives every figure.

Supply range
------------

The rows are specified at 1.2 V. The block shares VDD with sg13g2_stdcell logic, whose
libraries in the kit are characterised at 1.08, 1.2 and 1.32 V, and ``doc/crossings.rst``
gives the figures from 1.08 to 1.32 V at 20 crossings of process, MIM corner and temperature.
There the swing and drive rows are read from each rail. On the schematic, psrr_10k misses at
ss, -40 C and 1.08 V (45.3 dB), and the gain margin with 100 uA sourced misses at every
crossing. Both are listed in ``signoff/pending``. ``doc/sizing.rst`` gives every figure at each of the nine points,
and ``signoff/pending`` lists what is still open.
