Attempt on psrr_10k_1v08_loaded: wider input pair
=================================================

This is one of the three recorded attempts on the row ``psrr_10k_1v08_loaded`` of
``signoff/opamp_ab.toml``, made on the design after the bias repair. The design, the
mechanism and the reason the row is out of reach are in ``doc/decisions.rst``.

Change
------

The input pair is twice as wide, 35.2 / 0.5 um a side in 8 fingers, which raises gm1, the divisor
of every error current that the loop cancels through the pair.

.. code-block:: diff

   -    pair: DiffPair = DiffPair("p", 17.6, 0.5, 4)
   +    pair: DiffPair = DiffPair("p", 35.2, 0.5, 8)

Runs
----

On a copy of the project with only this change, on 2026-12-26, on the schematic:

.. code-block:: sh

   python3 -m rapt.cli build --out build
   signoff sim signoff/opamp_ab.toml loop psrr --schematic -j 2 --out build/sim
   python3 -m rapt.cli opcheck --load-ua 50 --out build/opcheck.csv

The rows that the two benches judge, as ``signoff sim`` printed them:

.. code-block:: text

   row gain, met on the schematic: 67.6311 dB (at least 60) at ff temp=125; 9 values from 67.631 to 78.262
   row gbw, met on the schematic: 14.5966 MHz (at least 10) at ss temp=125; 9 values from 14.597 to 25.836
   row phase_margin, met on the schematic: 56.935 deg (at least 55) at ff temp=-40; 9 values from 56.935 to 66.538
   row psrr_10k, met on the schematic: 69.03598 dB (at least 50) at ff temp=125; 9 values from 69.036 to 74.159
   row iq, met on the schematic: 134.866 uA (at most 150) at ff temp=125; 9 values from 99.475 to 134.87
   row psrr_1m, met on the schematic: 37.98184 dB (at least 20) at ss temp=125; 9 values from 37.982 to 43.361
   row phase_margin_loaded, met on the schematic: 55.5378 deg (at least 55) at ff iload_ua=50 temp=-40; 36 values from 55.538 to 75.448
   row gain_margin, missed on the schematic: 5.85895 dB (at least 6) at ss iload_ua=50 temp=-40; 45 values from 5.859 to 26.731, 4 outside
   row gain_margin_supply, missed on the schematic: 5.71328 dB (at least 6) at ss iload_ua=50 temp=-40 vdd=1.08; 90 values from 5.7133 to 27.497, 6 outside
   row phase_margin_swing, missed on the schematic: 53.9084 deg (at least 55) at ff iload_ua=50 temp=-40 vout=0.15; 72 values from 53.908 to 75.246, 1 outside
   row gain_margin_swing, missed on the schematic: 5.16246 dB (at least 6) at ss iload_ua=50 temp=-40 vout=0.15; 72 values from 5.1625 to 27.731, 8 outside
   row psrr_10k_1v08, met on the schematic: 62.77398 dB (at least 50) at ss temp=-40 vdd=1.08; 9 values from 62.774 to 70.228
   row psrr_10k_loaded, met on the schematic: 60.96545 dB (at least 50) at ff iload_ua=-100 temp=125; 36 values from 60.965 to 100.56
   row psrr_10k_1v08_loaded, met on the schematic: 51.09036 dB (at least 50) at ss iload_ua=-100 temp=-40 vdd=1.08; 36 values from 51.09 to 99.517

``rapt opcheck`` at the nine points with 50 uA:

.. code-block:: text

   opcheck passed: worst margin 50.9 mV (xab.xp_1 at ss -40 C sink), limit 50 mV, 27 states in 66 s

Result
------

The row is met, 51.09 dB at worst, but four stability rows of the project miss on the schematic:
gain_margin (5.86 dB), gain_margin_supply (5.71 dB), gain_margin_swing (5.16 dB) and
phase_margin_swing (53.9 deg), and the phase margin at rest falls to 56.9 deg against its 60 deg
target. Extraction takes another 0.7 to 0.8 dB of gain margin, so the change is not kept.
