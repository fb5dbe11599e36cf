Attempt on psrr_10k_1v08_loaded: wider output nmos and nmos class-ab stack
==========================================================================

This is one of the three recorded attempts on the row ``psrr_10k_1v08_loaded`` of
``signoff/opamp_ab.toml``, made on the design after the bias repair. The design, the
mechanism and the reason the row is out of reach are in ``doc/decisions.rst``.

Change
------

The output NMOS and the NMOS class-AB stack's lower device are twice as wide, which lowers node b
while OUT sinks and gives the floating class-AB PMOS more VDS at ss, -40 C and 1.08 V.

.. code-block:: diff

   -    stack_n: CascodeStack = CascodeStack("n", Device(8.85, 0.18, 3), Device(1.6, 0.7))
   +    stack_n: CascodeStack = CascodeStack("n", Device(17.7, 0.18, 6), Device(1.6, 0.7))
   -    output: PushPullPair = PushPullPair(Device(5.86, 0.18, 2), Device(88.0, 0.4, 22))
   +    output: PushPullPair = PushPullPair(Device(11.72, 0.18, 4), Device(88.0, 0.4, 22))

Runs
----

On a copy of the project with only this change, on 2026-12-26, on the schematic:

.. code-block:: sh

   python3 -m rapt.cli build --out build
   signoff sim signoff/opamp_ab.toml loop psrr --schematic -j 2 --out build/sim
   python3 -m rapt.cli opcheck --load-ua 50 --out build/opcheck.csv

The rows that the two benches judge, as ``signoff sim`` printed them:

.. code-block:: text

   row gain, met on the schematic: 64.2007 dB (at least 60) at ff temp=125; 9 values from 64.201 to 75.344
   row gbw, met on the schematic: 11.5404 MHz (at least 10) at ss temp=125; 9 values from 11.54 to 19.897
   row phase_margin, met on the schematic: 66.3374 deg (at least 55) at ff temp=-40; 9 values from 66.337 to 73.462
   row psrr_10k, met on the schematic: 66.92234 dB (at least 50) at ss temp=125; 9 values from 66.922 to 71.022
   row iq, met on the schematic: 144.5 uA (at most 150) at ff temp=125; 9 values from 104.05 to 144.5
   row psrr_1m, met on the schematic: 36.36523 dB (at least 20) at ss temp=125; 9 values from 36.365 to 41.359
   row phase_margin_loaded, met on the schematic: 66.8645 deg (at least 55) at ff iload_ua=50 temp=-40; 36 values from 66.865 to 78.352
   row gain_margin, met on the schematic: 8.95953 dB (at least 6) at ss iload_ua=100 temp=-40; 45 values from 8.9595 to 31.087
   row gain_margin_supply, met on the schematic: 8.78351 dB (at least 6) at tt iload_ua=100 temp=-40 vdd=1.08; 90 values from 8.7835 to 32.102
   row phase_margin_swing, met on the schematic: 66.0286 deg (at least 55) at ff iload_ua=50 temp=-40 vout=0.15; 72 values from 66.029 to 78.839
   row gain_margin_swing, met on the schematic: 7.93192 dB (at least 6) at ss iload_ua=100 temp=-40 vout=0.15; 72 values from 7.9319 to 30.963
   row psrr_10k_1v08, met on the schematic: 55.1851 dB (at least 50) at ss temp=-40 vdd=1.08; 9 values from 55.185 to 66.729
   row psrr_10k_loaded, met on the schematic: 58.67852 dB (at least 50) at ff iload_ua=-100 temp=125; 36 values from 58.679 to 90.899
   row psrr_10k_1v08_loaded, missed on the schematic: 48.60907 dB (at least 50) at ss iload_ua=-100 temp=-40 vdd=1.08; 36 values from 48.609 to 92.862, 1 outside

``rapt opcheck`` at the nine points with 50 uA:

.. code-block:: text

   opcheck failed: 3 of 27 states below the limit, worst margin 20.6 mV (xfc.xu2_1 at ff 125 C source), limit 50 mV, 27 states in 66 s

Result
------

The row still misses at one point, 48.61 dB at ss, -40 C with 100 uA sunk. The output-side fold
cascode keeps 20.6 mV of headroom at ff, 125 C while OUT sources 50 uA, under the 50 mV design
target, and the quiescent current at ff, 125 C rises to 144.5 uA, over its 142 uA target, so the
change is not kept.
