Differential IIP2 attempt 2: M3 at four times its area
======================================================

M3's threshold and length mismatch between the halves sets most of the
differential product at fast_cold (Design failures, section Differential
IIP2 under mismatch), and a threshold offset of 1 sigma on one half's M3
alone reads +51.4 dBm, against +60 dBm or more for every other group. The
kit's mismatch falls as the root of the gate area, so this attempt doubles
both the width and the length of M3, which keeps W/L and quarters its
mismatch.

What was changed
----------------

Every M3 finger of the extracted netlist of the drawn core of commit 7b4ce48
was set to 4 um by 0.26 um (19 fingers, 76 um in all, from 2 um by 0.13 um),
with its junction areas scaled with the width. Nothing was drawn. The same
decks as in attempt 1 were rerun on the edited netlist.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - released core
     - M3 76 um by 0.26 um
   * - Differential IIP2, worst of 30 at fast_cold (dBm)
     - +38.04
     - +49.26
   * - Samples under +40 dBm at fast_cold
     - 2
     - 0
   * - Half's IIP2 at fast_cold and tt, 0.1 GHz product (dBm)
     - +3.00, +5.98
     - +11.23, +13.57
   * - 1 GHz gain at 27 C and 1.2 V at fast_cold, codes 5 and 7 (dB)
     - 13.01, 13.75
     - 11.66, 12.30
   * - Trimmed code at slow_hot and fast_cold
     - 4, 5
     - 7, 7
   * - Band floor at slow_hot (dB)
     - 9.00
     - 9.55
   * - S11 at slow_hot, highest from 0.1 to 5 GHz (dB)
     - -7.13
     - -6.84

Outcome
-------

The row is met with 9 dB of margin, so M3's area is the lever. The longer
M3 has 1.35 dB less gain at fast_cold, however, so the trim runs out at
code 7 with 12.30 dB, under the 12.5 dB limit of the trim row, and at the
top code S11 at slow_hot rises to -6.84 dB. The attempt costs two locked
rows, so it is not kept.
