Crossings
=========

The four sign-off corners hold process and temperature together at their
worst for the rows that the plan expected to bind. The specification's ranges
also cross in other ways, and these were run once, outside CI, with the two
shortest benches of the core: ``ac`` with its trim search and ``tone``. The
corners are in ``crossings/kasplen.toml``, and ``make -j4 crossings`` runs
them on the extracted core and writes each output to
``build/crossings/BENCH.CORNER.txt``. The figures below are from one such
run, on the drawn core of commit 0de4890 with the power-down pin, in the
clone of its CI run.

The same run holds the trim bench with its 30 mismatch samples at the four
crossings of sf and fs at the low supply, one with each passives corner
(section Trim at sf and fs below).

The trim code is the one that each bench's search picks at 27 C and 1.2 V
for the corner's process and resistor and capacitor corners, as production
trim would. The ``tone`` gain is judged against the every-corner limit of
10 dB. Its typical limit of 12.5 to 13.5 dB applies at tt only.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, res and cap
     - Code
     - Gain at 1 GHz (dB)
     - Band floor (dB), at least 10
     - Tone gain (dB), at least 10
   * - ss_cold_high
     - ss, 1.26 V, -40 C, wcs
     - 4
     - 12.96
     - 10.37
     - 12.96
   * - ff_hot_low
     - ff, 1.14 V, 85 C, bcs
     - 5
     - 12.73
     - 10.21
     - 12.73
   * - ss_hot_low_pbcs
     - ss, 1.14 V, 85 C, bcs
     - 7
     - 12.54
     - 9.88, missed
     - 12.54
   * - ss_cold_low_pbcs
     - ss, 1.14 V, -40 C, bcs
     - 7
     - 12.62
     - 10.50
     - 12.62
   * - ff_cold_high_pwcs
     - ff, 1.26 V, -40 C, wcs
     - 3
     - 12.98
     - 10.66
     - 12.98
   * - ff_hot_high_pwcs
     - ff, 1.26 V, 85 C, wcs
     - 3
     - 13.15
     - 10.08
     - 13.15
   * - sf_hot_low
     - sf, 1.14 V, 85 C, wcs
     - 3
     - 12.80
     - 9.32, missed
     - 12.80
   * - sf_hot_high
     - sf, 1.26 V, 85 C, wcs
     - 3
     - 13.35
     - 9.91, missed
     - 13.35
   * - sf_cold_low
     - sf, 1.14 V, -40 C, bcs
     - 4
     - 12.60
     - 10.16
     - 12.60
   * - sf_cold_high
     - sf, 1.26 V, -40 C, bcs
     - 4
     - 13.08
     - 10.76
     - 13.08
   * - fs_hot_low
     - fs, 1.14 V, 85 C, wcs
     - 5
     - 12.62
     - 9.62, missed
     - 12.62
   * - fs_hot_high
     - fs, 1.26 V, 85 C, wcs
     - 5
     - 13.23
     - 10.25
     - 13.23
   * - fs_cold_low
     - fs, 1.14 V, -40 C, bcs
     - 7
     - 12.28
     - 10.48
     - 12.28
   * - fs_cold_high
     - fs, 1.26 V, -40 C, bcs
     - 7
     - 12.88
     - 11.13
     - 12.88

Misses
------

The band floor misses at four hot corners, all at or near the low supply:
sf_hot_low (9.32 dB), fs_hot_low (9.62 dB), ss_hot_low_pbcs (9.88 dB) and
sf_hot_high (9.91 dB). They are the same droop at 5 GHz that misses at
slow_hot, where the floor is 9.00 dB, and they are listed with it under
``kasplen:spec:gain_band`` in ``signoff/pending``. The floor misses at the
typical process at 85 C and 1.14 V too, by the same droop. At sf the fast
PMOS bleed takes more of the M2 current from the slow M3 (D2 of the first
cut's review), the trim picks code 3, and the lower code costs the floor
further.

The trim picks code 7, the top of its range, at fs and at ss with bcs
resistors (at fs with wcs it picks code 5). At fs with bcs the code 7 gain at 27 C is 12.70 to 12.76 dB (the trim
samples below), inside the trim row's 12.5 to 13.5 dB but under 13 dB, so
the range is used up there. The trim row itself is judged
at tt, slow_hot and fast_cold only. A load unit more at code 0 would centre
the range again.

Trim at sf and fs
-----------------

The ``trim`` bench was added to the crossings with the same entry as in the
sign-off configuration, and ``make crossings`` runs it with 30 mismatch
samples at sf_hot_low and fs_hot_low (wcs resistors and capacitors) and at
sf_cold_low and fs_cold_low (bcs). The gain_trim row's operating point puts
every run at 27 C and 1.2 V whatever the corner's own supply and
temperature. In all 120 runs the header that signoff wrote holds ``.temp 27``
and ``.param vdd=1.2``, the deck's supply source is 1.2 V, and ngspice logs
each of the nine analyses at 27 C. The netlist is the extracted core.

The four runs were made in the same ``make -j4 crossings``, whose rule runs
``signoff sim crossings/kasplen.toml trim --corner CORNER --samples 30 -j 2``
for each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, res and cap
     - Codes picked in 30 samples
     - Gain after trim (dB)
     - Samples outside 12.5 to 13.5 dB
     - Worst sample (dB)
   * - sf_hot_low
     - sf, wcs
     - 3 in 30
     - 13.13 to 13.19
     - 0
     - 13.19
   * - sf_cold_low
     - sf, bcs
     - 4 in 30
     - 12.83 to 12.90
     - 0
     - 12.83
   * - fs_hot_low
     - fs, wcs
     - 5 in 30
     - 12.93 to 13.00
     - 0
     - 12.93
   * - fs_cold_low
     - fs, bcs
     - 7 in 30
     - 12.70 to 12.76
     - 0
     - 12.70

Every sample meets 12.5 to 13.5 dB at all four corners. At fs with bcs
passives every sample picks code 7, the top of the range, so the trim has
no code left there and the least gain is 0.20 dB above the lower limit.

Trim at sf and fs at the low-power current
------------------------------------------

The same four corners ran the ``trim`` bench again at the low-power
reference current that ``signoff/kasplen.toml`` sets as ``low_iref``
(33 uA), with 30 mismatch samples each at 27 C and 1.2 V. ``make
crossings`` runs them as ``build/crossings/trim_low_power.CORNER.txt``, with
``--at iref=33u`` added to the command above. The figures are from one
``make -j2`` of the four targets on the drawn core of commit 792fa7b, whose
circuit, layout, trim bench and crossings file are unchanged since.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, res and cap
     - Codes picked in 30 samples
     - Gain after trim (dB)
     - Samples outside 12.5 to 13.5 dB
     - Worst sample (dB)
   * - sf_hot_low
     - sf, wcs
     - 4 in 30
     - 12.71 to 12.86
     - 0
     - 12.71
   * - sf_cold_low
     - sf, bcs
     - 5 in 30
     - 12.84 to 12.99
     - 0
     - 12.84
   * - fs_hot_low
     - fs, wcs
     - 7 in 30
     - 11.93 to 12.11
     - 30
     - 11.93
   * - fs_cold_low
     - fs, bcs
     - 7 in 30
     - 11.18 to 11.37
     - 30
     - 11.18

At sf every sample holds. At fs the trim runs out: every sample picks code
7, the top of the range, and stays 0.4 to 1.3 dB under the lower limit.
The miss is listed in ``signoff/pending`` under
``crossings:lp_gain_trim:fs``. At the full current the same corners pick
code 5 and code 7 with 12.70 dB the least (section above), so the fs
process spends most of the trim range at 100 uA already, and at 33 uA the
code 7 gain at fs lies 0.8 to 1.7 dB under the 12.87 dB of tt (code 7, from
the ``trim`` bench of the low-power rows without mismatch). As at the full
current, the slow PMOS bleed of fs takes less of the M2 current from the
fast M3 (D2 of the first cut's review), so the bleed adds less
transconductance, and the code steps are smaller at the low current (0.46
to 0.50 dB from code 6 to 7 at fs, against 0.51 dB at tt). Which of the
devices moves the gain most at the low current was not probed. Closing it
needs more trim range at the low-power point, for example a fourth trim bit
of load and bleed segments, or a reference current that production sets per
part, which the transceiver's bias generator does not offer today.
