Band floor attempt 1: corner-closure sizing
===========================================

The first cut missed the 10 dB band floor at slow_hot, and its margin at the
lower code that the trim can pick was -1.20 dB. The margin is defined in
Design failures, section Corner closure: band floor at the lower code. It is
the floor that the worse of the two codes around 13 dB would give at
slow_hot if the trim picked it at the edge of its half step, less 10 dB.

What was changed
----------------

A coordinate search over finger counts and lengths resized the first cut.
The search is a scratch script, not part of the project. It varied the
finger counts of M1, M2, M3, the bleed, the load unit and Rf. The bleed gate
resistor was halved from 200 to 100 kohm in the same step, to bring start-up
at slow_cold under 2 us. Every point was simulated on the schematic with the
estimated wire loads.

Each point was judged on:

- the trim table at tt, ss and ff, at 27 C and 1.2 V
- the band floor at slow_hot at codes 4 and 5
- S11 at 5 GHz with 50-ohm ports at tt, slow_hot and fast_cold, held to
  -7.2 dB
- the noise figure at slow_hot, held to 4.6 dB
- the supply power at code 4 at tt, held to 11.5 mW or 11.6 mW

Figures
-------

The figures are the search's own for the point that it kept, and no
project command reproduces them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Band floor at code 4 (dB)
     - not taken
     - 9.36
     - not taken
     - not taken
   * - Band floor at code 5 (dB)
     - not taken
     - 9.76
     - not taken
     - not taken
   * - Margin at the lower code (dB)
     -
     - -0.66
     -
     -
   * - S11 at 5 GHz (dB)
     - -7.65
     - -7.33
     - not taken
     - -7.39
   * - Noise figure, worst (dB)
     - not taken
     - 4.25
     - not taken
     - not taken
   * - Supply power at code 4 (mW)
     - 11.28
     -
     -
     -

Stability and start-up were not among the figures judged.

Outcome
-------

The attempt does not close the row, because the floor at slow_hot stays
under 10 dB at both codes (9.36 and 9.76 dB) even on the schematic with the
estimated wire loads, which the drawn metal later exceeded.
