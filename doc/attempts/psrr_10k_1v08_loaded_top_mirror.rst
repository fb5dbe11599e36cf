Attempt on psrr_10k_1v08_loaded: longer top mirror
==================================================

This is one of the three recorded attempts on the row ``psrr_10k_1v08_loaded`` of
``signoff/opamp_ab.toml``, made on the design after the bias repair. The design, the
mechanism and the reason the row is out of reach are in ``doc/decisions.rst``.

Change
------

The top mirror's units are 10 / 3 um instead of 8.6 / 1.5 um, which lowers the output conductance
of the mirror's output device.

.. code-block:: diff

   -    top: CurrentMirror = CurrentMirror("p", 8.6, 1.5, (4, 4))
   +    top: CurrentMirror = CurrentMirror("p", 10.0, 3.0, (4, 4))

Runs
----

On a copy of the project with only this change, on 2026-12-26, on the schematic:

.. code-block:: sh

   python3 -m rapt.cli build --out build
   signoff sim signoff/opamp_ab.toml loop psrr --schematic -j 2 --out build/sim
   python3 -m rapt.cli opcheck --load-ua 50 --out build/opcheck.csv

The rows that the two benches judge, as ``signoff sim`` printed them:

.. code-block:: text

   row gain, met on the schematic: 66.7407 dB (at least 60) at ff temp=125; 9 values from 66.741 to 77.605
   row gbw, missed on the schematic: 9.98926 MHz (at least 10) at ss temp=125; 9 values from 9.9893 to 15.93, 1 outside
   row phase_margin, met on the schematic: 56.3625 deg (at least 55) at ff temp=-40; 9 values from 56.362 to 61.449
   row psrr_10k, met on the schematic: 67.75936 dB (at least 50) at ff temp=125; 9 values from 67.759 to 75.287
   row iq, met on the schematic: 134.743 uA (at most 150) at ff temp=125; 9 values from 99.195 to 134.74
   row psrr_1m, met on the schematic: 36.7187 dB (at least 20) at ss temp=125; 9 values from 36.719 to 41.967
   row phase_margin_loaded, met on the schematic: 56.2516 deg (at least 55) at ff iload_ua=50 temp=-40; 36 values from 56.252 to 67.38
   row gain_margin, met on the schematic: 10.9395 dB (at least 6) at ss iload_ua=50 temp=-40; 45 values from 10.94 to 31.86
   row gain_margin_supply, met on the schematic: 10.918 dB (at least 6) at tt iload_ua=50 temp=-40 vdd=1.08; 90 values from 10.918 to 34.623
   row phase_margin_swing, met on the schematic: 55.644 deg (at least 55) at ff iload_ua=50 temp=-40 vout=0.15; 72 values from 55.644 to 67.304
   row gain_margin_swing, met on the schematic: 10.1264 dB (at least 6) at ss iload_ua=50 temp=-40 vout=0.15; 72 values from 10.126 to 34.804
   row psrr_10k_1v08, met on the schematic: 54.2547 dB (at least 50) at ss temp=-40 vdd=1.08; 9 values from 54.255 to 70.141
   row psrr_10k_loaded, met on the schematic: 59.13834 dB (at least 50) at ff iload_ua=-100 temp=125; 36 values from 59.138 to 93.38
   row psrr_10k_1v08_loaded, missed on the schematic: 46.95102 dB (at least 50) at ss iload_ua=-100 temp=-40 vdd=1.08; 36 values from 46.951 to 87.089, 2 outside

``rapt opcheck`` at the nine points with 50 uA:

.. code-block:: text

   opcheck failed: 1 of 27 states below the limit, worst margin 35.6 mV (xtop.xm3 at ff 125 C sink), limit 50 mV, 27 states in 83 s

Result
------

The row still misses at two points, 46.95 dB at worst. GBW falls to 9.99 MHz at ss, 125 C, under
the locked 10 MHz, from the pole of the larger mirror at x, the phase margin at rest falls to
56.4 deg against its 60 deg target, and the top mirror keeps 35.6 mV of headroom at ff, 125 C
while sinking, so the change is not kept.
