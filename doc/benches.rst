Benches of opamp_ab
===================

Every bench is a plain ngspice deck in ``benches/`` that instantiates ``opamp_ab``, feeds it from
``{vdd}`` and takes IBIAS as 5 uA from a source on VDD. ``signoff`` supplies the models, the
temperature and the netlist, and a bench's post script reads the records that the deck writes
into its run folder and prints the figures. You can run one bench at the nine corner points with
``signoff sim signoff/opamp_ab.toml BENCH``, which simulates the netlist extracted from the
layout as sign-off does, or with ``--schematic`` added on the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Figures
   * - ``loop``
     - Unity-gain follower at 0.5 V with 5 pF, loop gain from a voltage and a current injection
       at the same node (Middlebrook's method, with a Tian probe), and a DC load current
       ``iload_ua`` on OUT, positive when OUT sources it (0 unless a row sets it). A DC source
       in series with the feedback path holds OUT at ``vout`` (0.5 V unless a row sets it, for
       example ``vdd-0.15``) while both inputs stay at ``vin`` (0.5 V)
     - ``dc_gain_db``, ``gbw_mhz``, ``phase_margin_deg`` at the last unity crossing,
       ``gain_margin_db``, ``iq_ua`` (IBIAS included, and the load when OUT sources it),
       ``out_v``
   * - ``psrr``
     - Follower at 0.5 V with 5 pF, VDD carrying a 20 mV peak-to-peak square wave with 1 ns edges,
       and the loop bench's DC load ``iload_ua``
     - ``psrr_10k_db`` and ``psrr_1m_db`` from the fundamentals by Fourier analysis over whole
       periods, ``psrr_ac_10k_db`` from an AC run of the same deck
   * - ``swing``
     - Inverting gain of -1 around 0.5 V (100 kOhm input and feedback), 5 pF, and 10 kOhm from
       OUT to 0.6 V, with a DC sweep of the input
     - ``out_low_v`` and ``out_high_v``, the outputs where the incremental gain error first
       reaches 1 % on each side of mid-swing, and ``high_below_vdd_v``, the high end's distance
       below VDD
   * - ``load_step``
     - Follower at 0.5 V with 5 pF, 50 uA drawn from OUT and released, then 50 uA pushed in and
       released, each edge in 10 ns, then input steps between 0.1 and 0.65 V
     - ``droop_mv`` and ``settle_ns`` (to 1 % of each edge's droop), the worst of the four load
       edges, and ``slew_v_per_us`` between 20 and 80 % of the slower input step
   * - ``drive``
     - OUT held by a source, first at 0.15 V with INP 0.2 V below INN, then at VDD - 0.15 V
       (1.05 V at 1.2 V) with INP 0.2 V above INN, both around 0.5 V
     - ``sink_ua`` and ``source_ua``, the current that OUT sinks and sources there, and
       ``source_below_vdd_v``, the held level's distance below VDD
   * - ``offset``
     - Follower at 0.5 V with device mismatch, one sample a run
     - ``vos_mv``, judged as the standard deviation of 30 fixed-seed samples

The psrr post script checks the aggressor before it reports a figure. It fails when v(vdd)
swings less than 2 mV over the measured periods, when its frequency lies more than 0.1 % from
the run's (10 kHz or 1 MHz), or when its fundamental lies more than 0.1 % from that of the
20 mV square wave (4/pi of 10 mV). The deck's ideal source reads within 2e-6 of it. The
script also fails on a record that stops short of its whole periods, and every post script
fails on a record that ends part-way through its last line. The message names the run and what
is wrong.

Every bench names the block ``Xdut`` and ties VSS to ground, because the routing estimate of
the crossings study reaches the block's inner nets through that name (``doc/crossings.rst``).
The loop bench's load current, the swing bench's distance below VDD and the drive bench's level
below VDD let the same benches run at another supply and under load in that study.

The loop bench's output level is set by the series source and not by the input, so the input
pair stays at 0.5 V, inside its range, while OUT sits 0.15 V from either rail. The source is a
short for the AC injection, so the feedback factor stays 1. A test runs the bench at ss, -40 C
with 100 uA sourced and OUT at 0.15 V, against the follower with its input at 0.15 V and no
series source. The gain margins were 7.58 and 7.25 dB (``python3 -m pytest -q -s
tests/test_loop_bench.py``, run on 2026-12-26 after the bias repair), and the test holds them
within 0.5 dB. The
difference comes from the input pair, whose common-mode level differs by 0.35 V.

A second test runs the psrr bench at ss with cap wcs, -40 C and 1.08 V while OUT sinks 100 uA.
The square-wave figure was 45.21 dB and the AC figure 45.36 dB (``python3 -m pytest -q -s
tests/test_psrr.py -k sunk``, run on 2026-12-26 after the bias repair), and the test holds them
within 0.5 dB.

The swing bench carries the specification's 10 kOhm load. Without it the output would supply
only 3.5 to 5.5 uA at the swing ends, where the load draws about 45 uA.

The input step of ``load_step`` is 0.55 V and not 0.6 V. On the first sizing the follower's
gain error reached 1 % near 0.66 V at ss, -40 C and near 0.085 V at ff, 125 C, so no 0.6 V step
fitted at every corner, and the repaired sizing keeps the same step.
``load_step`` has no row in the locked specification. Its three figures are judged against
datasheet limits of the project (``doc/datasheet.rst``), so sign-off runs it at the nine points
like the other benches.

The loop bench's measurement is held to a linear three-pole stand-in with a known loop gain
(``tests/test_loop_bench.py``), and each post script has tests with synthetic records of known
answer and with missing or garbled input.

Second readings of the bench figures
------------------------------------

Four figures that sign-off judges from the benches are also read by a second method in the
tests, at tt and 27 C (``python3 -m pytest -q -s tests/test_load_step.py tests/test_swing.py
tests/test_drive.py``, run on 2026-12-26). The tests fail when a reading leaves its tolerance.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second reading
     - Bench
     - Tolerance
     - Difference
   * - Slew, falling input step
     - I_tail / Cc by hand, with I_tail (26.80 uA) from an operating point of the follower and
       Cc (2.166 pF, both Miller arrays) from the kit's cmim densities: 12.37 V/us
     - 14.40 V/us
     - 20 %
     - -14.1 %
   * - Slew, rising input step (``slew_v_per_us``)
     - the same 12.37 V/us
     - 9.97 V/us
     - 20 %
     - +24.0 %, a listed miss
   * - Droop, the two sourcing load edges
     - Step response of the closed-loop output impedance Z(jw) of the follower at rest, from an
       AC run with 1 A into OUT, for the deck's 50 uA step with its 10 ns ramp: 14.36 mV
     - 15.93 and 15.77 mV
     - 30 %
     - -9.8 % and -8.9 %
   * - Droop, the two sinking load edges
     - the same 14.36 mV
     - 10.50 mV on the first edge
     - 30 %
     - +36.9 %, a listed miss at -40, 27 and 125 C
   * - ``out_low_v`` and ``out_high_v``
     - Outputs at which the 1 Hz AC gain of the swing circuit, from an operating point at each
       input, reaches 1 % error (operating points found by bisection): 0.07032 and 1.14243 V
     - 0.07031 and 1.14240 V
     - 10 mV
     - 0.014 mV and 0.028 mV
   * - ``sink_ua`` and ``source_ua``
     - C dV/dt of two open-loop copies with the bench's inputs, each slewing a 1 nF load through
       0.15 V (falling) or VDD - 0.15 V (rising)
     - the output held at 0.15 V or VDD - 0.15 V by a source
     - 10 %
     - 0.9 to 1.9 % at tt, 27 C and ss, 125 C at 1.2 V, and at ss, 125 C at 1.08 V

The rising step is slower than I_tail / Cc because the tail node must climb with OUT. On the
first sizing, device currents of a transient with the bench's stimulus showed the tail's gate
line (pb) rising by 6 mV and the tail delivering 22.4 uA, and two diagnostic runs on altered
copies of that netlist (pb held by an ideal source, and an ideal tail) brought both edges close
to I_tail / Cc. Those runs were not repeated on the repaired sizing. The figure that sign-off
judges is the lesser, rising slew, which meets its datasheet limit of 8 V/us at the nine
points. The hand figure holds only for the falling step, and the case for the rising step stays
in ``tests/test_load_step.py`` as a listed miss.

The sinking load edges droop less than the ramp through Z(jw) at rest predicts. The output
NMOS takes the whole 50 uA step, and its gm grows with its current, which an impedance taken at
rest does not show. After the bias repair the ramp reads 22 to 46 % above the first sinking
edge at -40, 27 and 125 C, and the case stays in ``tests/test_load_step.py`` as a listed
miss at all three. The ``droop`` figure is the
largest of the four edges, a sourcing one at every point, and its reading agrees within 13 %.

The droop estimate as the peak of abs(Z) times 50 uA reads five times too high, and an ideal
step without the ramp 78 % high, so the test takes the step response from Z(jw) with the
deck's ramp.

Overload recovery
-----------------

The ``overload`` bench drives two copies of the op-amp out of their linear range and times their
return. Each copy has its own 5 uA IBIAS source and 5 pF on OUT, and every input edge takes 5 ns.

* The follower (``Xdut``) has INP stepped from 0.5 V to 0.9 V, above the top of the input range,
  for 2 us and then back to 0.5 V.
* The inverter (``Xinv``) has a gain of -1 through two 100 kOhm resistors, with INP at half the
  supply. Its input falls from half the supply to 0 V for 2 us, which drives OUT into VDD, and
  later rises to VDD for 2 us, which drives OUT into VSS.

Every return is followed by at least 3 us of hold. The deck writes ``overload.dat`` (time, both
inputs and both outputs), and the post script prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``recover_follower_ns``
     - Time from the follower's return edge (0.9 to 0.5 V) until OUT stays within 1 % of the
       edge's output step around its final level
   * - ``recover_from_vdd_ns``
     - The same for the inverter's return from VDD
   * - ``recover_from_vss_ns``
     - The same for the inverter's return from VSS
   * - ``reversals``
     - Input edges, of all six, after which OUT moves against its input by more than 1 % of the
       input step while the input holds, measured from its level at the end of the input's edge
       until the next edge
   * - ``kick_mv``
     - The largest move of OUT against its input during an input edge, of all six edges

The output step of a return edge runs from OUT at the start of the input's edge to the final
level, which is the mean of OUT over the last tenth of the hold. OUT must move less than the 1 %
band over that tenth, or the script reports that it never recovers. A return edge must also move
OUT by at least half the input step in the right sense, which is that of the input for the
follower and the opposite for the inverter. The script fails when the inputs do not step exactly
as the deck steps them, when a return does not end at the level it left, and on a missing or
garbled record. Its progress lines give, for every edge, the kick during the edge and the
largest move of OUT against the input while it holds.

A phase reversal is OUT heading the wrong way while the input stays beyond the range, so the
count starts once the input's edge is over. During the 5 ns edge itself the input devices'
capacitance throws OUT the wrong way by a few mV before the loop answers. That kick is printed
as ``kick_mv`` and judged by no row, so you can see it grow with faster edges.

Note that the routing estimate of the crossings study sits on the follower alone, because it
reaches the block through ``Xdut`` and the net ``out``.

The deck runs with ``reltol=1e-5``, because OUT kicks by a few mV during a 5 ns input edge and at
the default tolerance the time step misses the peak. On the follower's return at tt, 27 C the
kick reads 2.7 mV at the default and 4.9 to 5.2 mV with the tighter tolerance or a 0.5 ns step.
One run takes about 15 s.

The study and the test
~~~~~~~~~~~~~~~~~~~~~~

The crossings study judges ``reversals`` against a maximum of 0 (row ``overload_reversal``) and
prints the three recovery times and the kick as rows without a limit. ``tests/test_overload.py``
runs the deck at tt, 27 C and 1.2 V and reads every recovery time, every kick and every edge's
move against the input a second time with ngspice's ``meas`` on the same waveform. The
recovery times and the moves while the input holds agree to within 0.5 ns and 0.01 mV, and the
kicks to within 0.1 mV, because the post script's edge ends at the first recorded point at the
new level.

Results on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff sim`` of ``overload`` with ``--schematic -j 3`` at the tt,
ss and ff corners at -40, 27 and 125 C, at 1.2 V and with ``--at vdd=1.08`` and
``--at vdd=1.32``, on a copy of ``signoff/opamp_ab.toml`` with the bench added (2026-12-26).

.. list-table::
   :header-rows: 1

   * - VDD
     - ``recover_follower_ns``
     - ``recover_from_vdd_ns``
     - ``recover_from_vss_ns``
     - ``kick_mv``
   * - 1.08 V
     - 43.4 to 80.3 (ss, 125 C)
     - 84.8 to 153.5 (ss, -40 C)
     - 77.0 to 136.0 (ss, 125 C)
     - 3.3 to 5.6
   * - 1.2 V
     - 35.5 to 62.8 (ss, 27 C)
     - 84.9 to 146.0 (ss, 125 C)
     - 69.8 to 134.4 (ss, 125 C)
     - 2.9 to 6.8
   * - 1.32 V
     - 32.6 to 58.5 (ss, 125 C)
     - 85.9 to 145.2 (ss, 125 C)
     - 71.5 to 134.3 (ss, 125 C)
     - 1.0 to 5.2

No point shows a reversal. Every kick above 1 % of the step (4 mV for the follower) is on the
follower's return edge. The kick depends on the edge. At tt, 27 C and 1.2 V it falls from 4.9 mV
to 0.7 mV with 20 ns edges, and a 0.4 V step inside the input range (0.65 to 0.25 V) kicks by
1.0 mV. These runs were made on copies of the deck with the follower's input changed.

While INP sits at 0.9 V, the follower's OUT lies above it, at 0.918 V at tt, 27 C and 1.2 V,
0.976 V at ss, -40 C and 1.2 V, and 1.021 V at ss, 125 C and 1.08 V.

Start-up
--------

The ``startup`` bench checks that the follower comes up when power arrives. It uses the same
unity-gain follower as the other benches (INP at 0.5 V, 5 pF on OUT) and runs two transients in
one deck, each written to its own record in the run folder.

1. VDD ramps linearly from 0 V to its full level in ``ramp_us`` microseconds, with IBIAS at
   5 uA throughout. The run starts with every node at 0 V and is recorded until 9 us after the
   end of the ramp. ``ramp_us`` is 1 unless a row or ``--at`` sets it.
2. VDD is held at its full level while IBIAS starts at 0 A and steps to 5 uA at 1 us with a
   10 ns edge. The run starts from the operating point without bias current and is recorded
   to 7 us.

Both figures use the same settling band, with OUT within 5 mV of INP. Each figure is the time at
which OUT enters the band for the last time and then stays in it to the end of the record. When
OUT leaves the band and comes back, the later entry counts.

.. list-table::
   :header-rows: 1

   * - Figure
     - Measured from
     - Row
     - Limit
   * - ``startup_us``
     - the start of the VDD ramp
     - ``startup``
     - 5 us
   * - ``bias_startup_us``
     - the start of the IBIAS step
     - ``startup_bias``
     - 2 us

Both rows are judged at the nine points at 1.08, 1.2 and 1.32 V. The post script prints no
figure and fails when OUT is outside its band at the end of a record (it never enters the band,
or it leaves and does not come back). It also fails when a record stops less than 2 us after the
row's limit, when VDD does not start from under 1 % of its final level, when IBIAS does not step
from under 1 % of its final level, and on a missing or garbled record.

On the schematic (``signoff sim signoff/opamp_ab.toml startup --schematic``, run on 2026-12-26)
``startup_us`` lies between 0.666 and 0.957 us, the slowest at ss, 27 C, 1.08 V, and
``bias_startup_us`` between 0.103 and 0.164 us, the slowest at ss, -40 C, 1.08 V. Note that
without IBIAS the op-amp still holds OUT within 0.13 mV of INP at 25 of the 27 points, because its
devices still conduct a little (0.22 uA from VDD in all at tt, 27 C, 1.2 V). The exceptions
are ss, -40 C at 1.08 and 1.2 V, where OUT sits 186 and 276 mV above INP. The bias step itself
throws OUT out of the band by up to 380 mV, so the second figure is mostly the recovery from
that step.

Without IBIAS the operating point of the second case has nearly no current to set it, and
ngspice reaches it only by its transient fallback, which ``signoff run`` reports in a note. The
second case holds that state for 1 us before the step, and its figure is timed from the step.

You can run a slower supply with ``--at ramp_us=100``. At tt, 27 C and 1.2 V, OUT then enters
its band 72.2 us into the ramp, when VDD has reached 0.87 V, and the figure follows the ramp
rather than the op-amp. The 5 us limit applies to the 1 us ramp only.
