Crossings
=========

The four sign-off corners hold process and temperature together at their
worst for the rows that the plan expected to bind. The specification's ranges
also cross in other ways, and these were run once, outside CI, with the two
shortest benches of the core: ``ac`` with its trim search and ``tone``. The
corners are in ``crossings/kasplen.toml``, and ``make -j4 crossings`` runs
them on the extracted core and writes each output to
``build/crossings/BENCH.CORNER.txt``. The figures below are from that run, on
the drawn core of commit 7d1f018, whose circuit and drawing are unchanged
since.

The trim bench with its 30 mismatch samples was run later at the four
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
     - 13.03
     - 10.45
     - 13.03
   * - ff_hot_low
     - ff, 1.14 V, 85 C, bcs
     - 5
     - 12.79
     - 10.27
     - 12.79
   * - ss_hot_low_pbcs
     - ss, 1.14 V, 85 C, bcs
     - 7
     - 12.60
     - 9.94, missed
     - 12.60
   * - ss_cold_low_pbcs
     - ss, 1.14 V, -40 C, bcs
     - 7
     - 12.69
     - 10.57
     - 12.69
   * - ff_cold_high_pwcs
     - ff, 1.26 V, -40 C, wcs
     - 3
     - 13.07
     - 10.74
     - 13.07
   * - ff_hot_high_pwcs
     - ff, 1.26 V, 85 C, wcs
     - 3
     - 13.22
     - 10.15
     - 13.22
   * - sf_hot_low
     - sf, 1.14 V, 85 C, wcs
     - 3
     - 12.90
     - 9.41, missed
     - 12.90
   * - sf_hot_high
     - sf, 1.26 V, 85 C, wcs
     - 3
     - 13.43
     - 9.99, missed
     - 13.43
   * - sf_cold_low
     - sf, 1.14 V, -40 C, bcs
     - 4
     - 12.71
     - 10.25
     - 12.71
   * - sf_cold_high
     - sf, 1.26 V, -40 C, bcs
     - 4
     - 13.18
     - 10.85
     - 13.18
   * - fs_hot_low
     - fs, 1.14 V, 85 C, wcs
     - 5
     - 12.68
     - 9.68, missed
     - 12.68
   * - fs_hot_high
     - fs, 1.26 V, 85 C, wcs
     - 5
     - 13.28
     - 10.29
     - 13.28
   * - fs_cold_low
     - fs, 1.14 V, -40 C, bcs
     - 7
     - 12.34
     - 10.53
     - 12.34
   * - fs_cold_high
     - fs, 1.26 V, -40 C, bcs
     - 7
     - 12.94
     - 10.85
     - 12.94

Misses
------

The band floor misses at four hot corners, all at or near the low supply:
sf_hot_low (9.41 dB), fs_hot_low (9.68 dB), ss_hot_low_pbcs (9.94 dB) and
sf_hot_high (9.99 dB). They are the same droop at 5 GHz that misses at
slow_hot, where the floor is 9.07 dB, and they are listed with it under
``kasplen:spec:gain_band`` in ``signoff/pending``. At sf the fast PMOS bleed
takes more of the M2 current from the slow M3 (D2 of the first cut's review),
the trim picks code 3, and the lower code costs the floor further.

The trim picks code 7, the top of its range, at fs and at ss with bcs
resistors. At ss with bcs the code 7 gain at 27 C is 13.08 dB, so the range
still holds. At fs it is 12.78 dB, inside the trim row's 12.5 to 13.5 dB
but under 13 dB, so the range is used up there. The trim row itself is judged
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

The four runs were made once, on commit 4edcf8c, through the Makefile's
rules (``make -o build -o layout build/crossings/trim.CORNER.txt`` for the
four corners, each running ``signoff sim crossings/kasplen.toml trim
--corner CORNER --samples 30 -j 2``). The ``ac`` and ``tone`` runs above
were not repeated.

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
     - 3 in 27, 2 in 3
     - 12.72 to 13.29
     - 0
     - 13.29
   * - sf_cold_low
     - sf, bcs
     - 4 in 30
     - 12.89 to 13.02
     - 0
     - 12.89
   * - fs_hot_low
     - fs, wcs
     - 5 in 30
     - 12.96 to 13.07
     - 0
     - 13.07
   * - fs_cold_low
     - fs, bcs
     - 7 in 30
     - 12.74 to 12.84
     - 0
     - 12.74

Every sample meets 12.5 to 13.5 dB at all four corners. At fs with bcs
passives every sample picks code 7, the top of the range, so the trim has
no code left there and the least gain is 0.24 dB above the lower limit. At
sf with wcs passives codes 2 and 3 lie almost equally far from 13 dB
(12.63 to 12.74 dB and 13.20 to 13.31 dB), and the pick splits between them.
