Benches of opamp_ab
===================

Every bench is a plain ngspice deck in ``benches/`` that instantiates ``opamp_ab``, feeds it from
``{vdd}`` and takes IBIAS as 5 uA from a source on VDD. ``signoff`` supplies the models, the
temperature and the netlist, and a bench's post script reads the records that the deck writes
into its run folder and prints the figures. You can run one bench at the nine corner points with
``signoff sim signoff/opamp_ab.toml BENCH --schematic``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Figures
   * - ``loop``
     - Unity-gain follower at 0.5 V with 5 pF, loop gain from a voltage and a current injection
       at the same node (Middlebrook's method, with a Tian probe)
     - ``dc_gain_db``, ``gbw_mhz``, ``phase_margin_deg`` at the last unity crossing,
       ``gain_margin_db``, ``iq_ua`` (IBIAS included)
   * - ``psrr``
     - Follower at 0.5 V with 5 pF, VDD carrying a 20 mV peak-to-peak square wave with 1 ns edges
     - ``psrr_10k_db`` and ``psrr_1m_db`` from the fundamentals by Fourier analysis over whole
       periods, ``psrr_ac_10k_db`` from an AC run of the same deck
   * - ``swing``
     - Inverting gain of -1 around 0.5 V (100 kOhm input and feedback), 5 pF, and 10 kOhm from
       OUT to 0.6 V, with a DC sweep of the input
     - ``out_low_v`` and ``out_high_v``, the outputs where the incremental gain error first
       reaches 1 % on each side of mid-swing
   * - ``load_step``
     - Follower at 0.5 V with 5 pF, 50 uA drawn from OUT and released, then 50 uA pushed in and
       released, then input steps between 0.1 and 0.65 V
     - ``droop_mv`` and ``settle_ns`` (to 1 % of each edge's droop), the worst of the four load
       edges, and ``slew_v_per_us`` between 20 and 80 % of the slower input step
   * - ``offset``
     - Follower at 0.5 V with device mismatch, one sample a run
     - ``vos_mv``, judged as the standard deviation of 30 fixed-seed samples

The swing bench carries the specification's 10 kOhm load. Without it the output would supply
only 3.5 to 5.5 uA at the swing ends, where the load draws about 45 uA.

The input step of ``load_step`` is 0.55 V and not 0.6 V. The follower's gain error reaches 1 %
near 0.66 V at ss, -40 C and near 0.085 V at ff, 125 C, so no 0.6 V step fits at every corner.
``load_step`` has no row in the locked specification. Its three figures are judged against
datasheet limits of the project (``doc/datasheet.rst``), so sign-off runs it at the nine points
like the other benches.

The loop bench's measurement is held to a linear three-pole stand-in with a known loop gain
(``tests/test_loop_bench.py``), and each post script has tests with synthetic records of known
answer and with missing or garbled input.
