Differential IIP2 attempt 3: M3 at 2.25 times its area
======================================================

Attempt 2 met the row with 9 dB of margin but lost too much gain. This
attempt takes a smaller step, 1.5 times the width and 1.5 times the length
of M3, which halves less of its mismatch and costs less of its
transconductance.

What was changed
----------------

Every M3 finger of the extracted netlist of the drawn core of commit 7b4ce48
was set to 3 um by 0.195 um (57 um in all), with its junction areas scaled
with the width. Nothing was drawn. The same decks as in attempt 1 were
rerun on the edited netlist.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - released core
     - M3 57 um by 0.195 um
   * - Differential IIP2, worst of 30 at fast_cold (dBm)
     - +38.04
     - +45.16
   * - Samples under +40 dBm at fast_cold
     - 2
     - 0
   * - Half's IIP2 at fast_cold and tt, 0.1 GHz product (dBm)
     - +3.00, +5.98
     - +7.46, +9.80
   * - 1 GHz gain at 27 C and 1.2 V at fast_cold, code 7 (dB)
     - 13.75
     - 12.72
   * - Trimmed code at slow_hot and fast_cold
     - 4, 5
     - 7, 7
   * - Band floor at slow_hot (dB)
     - 9.00
     - 9.74
   * - S11 at slow_hot, highest from 0.1 to 5 GHz (dB)
     - -7.13
     - -6.90

Outcome
-------

The row is met with 5 dB of margin, but the trim again needs its top code
at both corners, which leaves no range for mismatch or for the fs crossing,
and S11 at slow_hot rises to -6.90 dB at that code. The attempt costs the
S11 row, so it is not kept.

After three attempts the row stays listed with its figure on the released
core. None of the attempts was run at slow_hot, where the row misses too. A closing change must add M3 area
and win back the follower's transconductance without raising the trimmed
code, for example a wider M3 at minimum length with the bleed and load
re-centred, and then be drawn, reviewed and run at every corner. The
figures above show what M3's area buys, but none of them was drawn.
