Datasheet of opamp_ab
=====================

``opamp_ab`` is a two-stage op-amp with a class-AB push-pull output for IHP SG13G2 at 1.2 V.
It drives 5 pF and shares its supply with sg13g2_stdcell logic. The block is laid out as one
cell of 210.56 by 93.14 um (``doc/layout.rst``), and every figure on this page is from its
extracted netlist unless the row says otherwise. It is not signed off: ``signoff run
signoff/opamp_ab.toml`` ends in ``SIGNOFF OPEN``, because the supply rejection at 1.08 V misses
at ss while OUT sinks its rated load, a row that is out of reach of this topology, and two
planted-fault entries stay uncaught (``signoff/pending``).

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
     - Non-inverting and inverting inputs. Every row holds with both inputs at 0.5 V, except
       the slew rows, whose input steps between 0.1 and 0.65 V, and the two peak-current rows,
       whose inputs sit at 0.4 and 0.6 V. The input common-mode range is not characterised.
       Near VDD the PMOS input pair runs out of headroom, so a unity-gain follower fails to track
       INP in the upper part of the output swing at ss, -40 C. The swing rows are measured in an
       inverting stage
   * - OUT
     - output
     - Drives 5 pF, rated for a DC load of up to 100 uA sourced or sunk
   * - IBIAS
     - input
     - 5 uA reference current into the block, from a source on VDD. The pin sits 0.36 to 0.73 V
       above VSS (ff, 125 C to ss, -40 C), so the source must work with 0.35 V across it at
       1.08 V

Specification
-------------

The rows below are the locked specification. Each must hold at tt, at ss with cap wcs and at
ff with cap bcs, each at -40, 27 and 125 C. The figures are the worst of the nine points on the
extracted netlist, from ``signoff run signoff/opamp_ab.toml`` on 2026-12-26 after the bias
repair (``doc/decisions.rst``), with the offset
from 30 mismatch samples at tt, 27 C (``doc/sizing.rst``).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst after extraction
     - Where
     - Status
   * - DC gain (5 pF alone, OUT at 0.5 V)
     - at least 60 dB
     - 65.9 dB
     - ff, 125 C
     - met after extraction
   * - GBW
     - at least 10 MHz
     - 11.69 MHz
     - ss, 125 C
     - met after extraction
   * - Phase margin
     - at least 55 deg
     - 64.4 deg
     - ff, -40 C
     - met after extraction
   * - PSRR at 10 kHz
     - at least 50 dB
     - 67.0 dB
     - ff, 125 C
     - met after extraction
   * - Lowest output (5 pF and 10 kOhm to 0.6 V)
     - at most 0.15 V
     - 0.109 V
     - ff, 125 C
     - met after extraction
   * - Highest output (5 pF and 10 kOhm to 0.6 V)
     - at least 1.05 V
     - 1.110 V
     - ff, 125 C
     - met after extraction
   * - Quiescent current, IBIAS included
     - at most 150 uA
     - 134.7 uA
     - ff, 125 C
     - met after extraction
   * - PSRR at 1 MHz (stretch)
     - at least 20 dB
     - 36.2 dB
     - ss, 125 C
     - met after extraction
   * - Offset sigma over 30 samples (stretch)
     - at most 4 mV
     - 1.23 mV
     - tt, 27 C
     - met after extraction

Into the 10 kOhm load of the swing rows, or with OUT at 0.15 V, the DC gain falls below 60 dB at
125 C.

Datasheet limits of the project
-------------------------------

The rows below are datasheet limits of the project. They are not part of the locked
specification, which they leave unchanged, and ``signoff/opamp_ab.toml`` judges them like the
locked rows at the same nine points. The transient rows come from the ``load_step`` bench
(follower at 0.5 V with 5 pF), and a load edge faster than the droop row's droops more. The two
current rows come from the ``drive`` bench, which holds OUT with a source and puts 0.2 V between
the inputs. The figures are from the same run as the table above.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst after extraction
     - Where
     - Status
   * - Slew rate, the lesser of the rising and falling input steps
     - at least 8 V/us
     - 8.57 V/us
     - ss, -40 C
     - met after extraction
   * - Settling to 1 % of the droop after a 50 uA load step
     - at most 300 ns
     - 72.0 ns
     - ss, 125 C
     - met after extraction
   * - Droop for a 50 uA load step with 10 ns edges
     - at most 30 mV
     - 20.9 mV
     - ss, 125 C
     - met after extraction
   * - Peak current that OUT sinks at 0.15 V, inputs overdriven, VDD at 1.08 and 1.2 V
     - at least 560 uA
     - 599 uA
     - ss, 125 C, 1.08 V
     - met after extraction
   * - Peak current that OUT sources at VDD - 0.15 V, inputs overdriven, VDD at 1.08 and 1.2 V
     - at least 1340 uA
     - 1353 uA
     - ss, 125 C, 1.08 V
     - met after extraction
   * - Phase margin with 50 and 100 uA sourced and sunk
     - at least 55 deg
     - 65.0 deg
     - ff, -40 C, 50 uA sourced
     - met after extraction
   * - Gain margin at rest and with 50 and 100 uA sourced and sunk
     - at least 6 dB
     - 7.39 dB
     - tt, -40 C, 100 uA sourced
     - met after extraction
   * - Gain margin as above, with VDD at 1.08 and 1.32 V
     - at least 6 dB
     - 7.37 dB
     - ff, -40 C, 1.08 V, 100 uA sourced
     - met after extraction
   * - PSRR at 10 kHz with VDD at 1.08 V
     - at least 50 dB
     - 54.5 dB
     - ss, -40 C
     - met after extraction. The figure is without mismatch. With device mismatch, some samples
       at ss, -40 C fall below 50 dB at 1.08 V
   * - Slew rate with VDD at 1.08 V
     - at least 8 V/us
     - 8.33 V/us
     - ss, -40 C
     - met after extraction
   * - Phase margin with OUT at 0.15 V and at VDD - 0.15 V, 50 and 100 uA sourced and sunk
     - at least 55 deg
     - 64.1 deg
     - ff, -40 C, OUT at 0.15 V, 50 uA sourced
     - met after extraction
   * - Gain margin with OUT at 0.15 V and at VDD - 0.15 V, 50 and 100 uA sourced and sunk
     - at least 6 dB
     - 6.77 dB
     - tt, -40 C, OUT at 0.15 V, 100 uA sourced
     - met after extraction
   * - PSRR at 10 kHz with 50 and 100 uA sourced and sunk
     - at least 50 dB
     - 59.0 dB
     - ff, 125 C, 100 uA sunk
     - met after extraction
   * - PSRR at 10 kHz with VDD at 1.08 V, 50 and 100 uA sourced and sunk
     - at least 50 dB
     - 45.2 dB (45.2 dB on the schematic)
     - ss, -40 C, 100 uA sunk
     - missed, out of reach (``doc/decisions.rst``)
   * - Start-up, from the start of a 1 us VDD ramp until OUT stays within 5 mV of INP, VDD at
       1.08, 1.2 and 1.32 V
     - at most 5 us
     - 0.95 us
     - ss, 27 C, 1.08 V
     - met after extraction
   * - Start-up after IBIAS steps in with VDD held, the same band, VDD at 1.08, 1.2 and 1.32 V
     - at most 2 us
     - 0.19 us
     - ss, -40 C, 1.08 V
     - met after extraction

The two current rows give the peak drive: what OUT sinks and sources 0.15 V from its rail while
the inputs are overdriven (0.2 V apart), so that the output stage gives all that it can. They
hold only while the inputs are overdriven, and they are not a rated DC load. Each limit is the
least figure of the nine points at 1.2 and 1.08 V and of the crossings study at 1.08 V, rounded
down to 10 uA (``signoff sim signoff/opamp_ab.toml drive --schematic --at vdd=1.08,1.2 --at
temp=-40,27,125`` and ``signoff sim signoff/crossings.toml drive --schematic``, 2026-12-26).
Both least figures are at ss, 125 C and 1.08 V, the slow corner of the logic libraries. Sign-off
extracts capacitance only, so these DC figures are the same on the extracted block. The output current budget of finding R11 of the Design review of the RAPT
plan, 45 uA into the 10 kOhm load and 40 uA to slew 5 pF at 8 V/us, lies far below them. A
planted fault that halves the output NMOS sinks 299.3 to 613.2 uA and fails the sink row at 16
of its 18 points (``signoff sim`` of every bench on a patched copy, 2026-12-26,
``doc/sizing.rst``), and its fault entry in sign-off catches it on the extracted block.

OUT is rated for a DC load of up to 100 uA either way, and the two stability rows judge the
follower's loop with that load, because the phase margin at rest does not show the gain margin
falling while OUT sources. A direct Miller array on the output PMOS gate holds that margin
(``doc/decisions.rst``). After extraction the least gain margin is 7.39 dB and the least loaded
phase margin 65.0 deg. Beyond the rated load the gain margin rose on the schematic of the design
before the bias repair, 12.37 dB at worst with 1340 uA sourced, and 10.94 dB with the routing
estimate (``doc/sizing.rst``, 2026-12-26). That was not run on the present sizes or on the
extracted block, and no row judges loads above 100 uA.

Supply range
------------

The rows are specified at 1.2 V. The block shares VDD with sg13g2_stdcell logic, whose
libraries in the kit are characterised at 1.08, 1.2 and 1.32 V, and ``doc/crossings.rst``
gives the figures from 1.08 to 1.32 V at 21 crossings of process, MIM corner and temperature,
on the schematic, with the routing estimate and on the extracted layout. There the swing and
drive rows are read from each rail. After extraction every row holds at every crossing except
the supply rejection at 1.08 V while OUT sinks 50 or 100 uA at ss, -40 C (45.2 dB at worst),
which is out of reach of this topology (``doc/decisions.rst``). The quiescent current at ff,
125 C and 1.32 V is 139.9 uA nominal, and 30 mismatch samples there draw 145.4 uA at most. No
phase reversal was seen in the overload runs, and the follower starts within 0.95 us of a 1 us
supply ramp at every crossing (``make crossings``, 2026-12-26). ``doc/sizing.rst`` gives every
figure at each of the nine points, and ``signoff/pending`` lists what is still open.
