Differential IIP2 attempt 1: the split between M2 and the bleed
===============================================================

The differential IIP2 row misses at slow_hot and fast_cold. At fast_cold,
where these attempts ran, the worst of its 30 mismatch samples reads
+38.04 dBm at -20 dBm a tone (sample 17, the product at 0.1 GHz) against the
+40 dBm limit, and two samples are under it. The cause is the follower M3
(Design failures, section Differential IIP2 under mismatch). M2 and the
bleed PMOS are both driven from RFIN, so their square-law currents subtract
at OUT, and the split between them moves the half's own second-order term.
This attempt moves that split at a nearly fixed (gm2 + gm_bleed).

What was changed
----------------

Two probes edited the finger widths in the extracted netlist of the drawn
core of commit 7b4ce48. Nothing was drawn.

- M2 at 90% of its width and MB0 at 205% (13 fingers of 4.1 um): more of
  the auxiliary transconductance in the bleed.
- M2 at 110% of its width and MB0 at 20%: more of it in M2.

Each probe reran, with ngspice on copies of the decks that signoff wrote for
the commit, the 30 fast_cold samples of the differential two-tone as first
built (-20 dBm a tone, stopped at 20 ns, the same seeds; the kit's mismatch
follows the edited sizes), the half's ``iip2`` bench at fast_cold and tt, ``ac`` at slow_hot and fast_cold and ``sp`` at
slow_hot and tt, each with its own trim search. The probe script is a
scratch script in the build folder, not part of the project.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - released core
     - M2 90%, MB0 205%
     - M2 110%, MB0 20%
   * - Differential IIP2, worst of 30 at fast_cold (dBm)
     - +38.04
     - +36.46
     - +41.46
   * - Samples under +40 dBm at fast_cold
     - 2
     - 8
     - 0
   * - Half's IIP2 at fast_cold, 0.1 GHz product (dBm)
     - +3.00
     - +1.22
     - +4.45
   * - Trimmed code at slow_hot and fast_cold
     - 4, 5
     - 3, 4
     - 6, 6
   * - Band floor at slow_hot (dB)
     - 9.00
     - 8.63
     - 9.58
   * - S11 at slow_hot, highest from 0.1 to 5 GHz (dB)
     - -7.13
     - not taken
     - -6.85

Outcome
-------

More bleed makes the row worse. More M2 meets it at fast_cold, but the
larger M2 adds Miller capacitance at RFIN, and with the higher trimmed code
S11 at slow_hot rises to -6.85 dB, over the specification's -7 dB. The
attempt costs a locked row, so it is not kept. The noise figure, power and
the tt and slow_hot samples were not taken.
