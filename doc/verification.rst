Verification
============

Every specification row is judged by ``signoff run signoff/kasplen.toml`` at
the four locked corners (tt; slow_hot ss, 1.14 V, 85 C; slow_cold ss, 1.14 V,
-40 C; fast_cold ff, 1.26 V, -40 C, with the resistor, capacitor and bipolar
corners that go with them). Until the core is drawn, the schematic in
``circuits/kasplen.sp`` is simulated, with its estimated wire loads.

Testbenches
-----------

Every bench drives RFIN from a 50-ohm source through a 1 nF DC block, draws
100 uA out of IBIAS through a kit NMOS mirror (so the noise of a real sink is
counted), drives the trim pins from the supply and loads RFOUT with 250 fF and
2 kohm, except ``sp``. The shared lines are in ``benches/fixture.inc``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures judged
     - Other figures printed
   * - ``trim``
     - 1 GHz gain of every code at 27 C and 1.2 V, 30 mismatch samples at
       tt, slow_hot and fast_cold, production trim routine
     - ``gain_db``
     - ``gain_code0_db`` to ``gain_code7_db``, ``code``, ``end_code``,
       ``repeat_delta_db``
   * - ``ac``
     - .ac 10 MHz to 20 GHz
     - ``gain_min_db``
     - gain at 0.1, 1 and 5 GHz, peak gain
   * - ``sp``
     - .sp 10 MHz to 21 GHz between 50-ohm ports with DC blocks, read by
       ``kasplen.sparams``
     - ``s11_max_db``, ``k_min``, ``mu_min``
     - ``trim_code``
   * - ``noise``
     - .noise 0.1 to 5 GHz in 50 MHz steps, source resistor at 290 K
     - ``nf_max_db``, ``nf_2g4_db``
     - ``nf_1g_db`` and the noise factor term of M1, the load, Rf, M2, M3,
       the bleed and the reference at 0.1, 2.4 and 5 GHz
   * - ``p1db``
     - one 8 ns transient at 1 GHz for each available input power from -35
       to -10 dBm, read by ``kasplen.compression``
     - ``ip1db_dbm``
     - gain at each level, ``expansion_db``, ``p1db_reached``
   * - ``power``
     - 3 us transient from a 100 ns supply ramp at code 4
     - ``power_mw``
     - ``idd_ma``
   * - ``tone``
     - 12 ns transient with -40 dBm at 1 GHz, read by ``kasplen.tone``
     - ``gain_db``
     -

Every bench but ``power`` finds its trim code first with
``benches/trim_search.inc``. It simulates the 1 GHz gain of every code at 27 C
and 1.2 V, keeps the code nearest 13 dB (the lower one on a tie), and resets
the deck to its own corner at that code. The ``sp`` bench searches on a second
copy of the macro that has the mixer load, because its 50-ohm port would lower
the follower's gain. The ``trim`` bench is a command bench, since the
production routine is Python. It changes the pins with ``alter`` and never
resets the circuit, so one mismatch draw holds over the eight codes, and it
simulates code 0 a second time to show that (``repeat_delta_db``).

Some rules are coded twice, and a change to one must go into the other:

- The trim rule (nearest 13 dB, a tie to the lower code) is in
  ``kasplen.trim`` for production and in the ngspice control language of
  ``benches/trim_search.inc``, because a plain deck cannot call Python.
- The ``trim`` bench writes its own copy of the fixture lines, since it
  changes the pins with ``alter``, which the ramped sources of
  ``benches/fixture.inc`` do not take.
- Band edges that the sweep grid misses are taken by ``meas ... find`` in the
  ``ac`` deck, and by interpolation in ``kasplen.sparams`` for S11, K and mu.

The P1dB is the first input power at which the gain has moved 1 dB from its
small-signal value in either direction. A follower that cuts off raises the
gain instead of lowering it, so a search for compression alone would miss it.
When no level moves the gain by 1 dB, the highest level (-10 dBm) is reported
as a lower bound.

Measurement code
----------------

The trim routine and the readers in ``kasplen/`` are product code, tested by
``python3 -m pytest`` with inputs in ``tests/cases/``. The tests use signals
and tables with known answers (a tie, unequal values in both orders, a table
that is not monotonic, a resistive pad and an active two-port written by
ngspice with known K and mu, the port order swapped), and missing or garbled
inputs, which must fail.

Not yet run
-----------

The start-up bench, the model and its bench, the drawn core with its DRC, LVS
and extraction, and the planted faults are not built yet. They are listed in
``signoff/pending``. The crossings of the specification's ranges outside the
four corners have not been run.
