Band floor attempt 2: corner-closure sizing with the load length free
=====================================================================

The second attempt started from the first (Band floor attempt 1) and gave
the search two more variables. The margin is the one defined there.

What was changed
----------------

The same scratch coordinate search, not part of the project, varied the
finger counts of M1, M2, M3, the bleed, the load unit and Rf as before, and
also the load length and the output resistor. The search took the output
resistor to zero, where mu fell to 1.02 at fast_cold. The output resistor
was then fixed at 3 um (7 ohm, mu 1.17) and the search was run again. Every
point was simulated on the schematic with the estimated wire loads.

The points were judged as in attempt 1: the trim table at tt, ss and ff at
27 C and 1.2 V, the floor at slow_hot at codes 4 and 5, S11 at 5 GHz at tt,
slow_hot and fast_cold held to -7.2 dB, the noise figure at slow_hot held to
4.6 dB, and the supply power at code 4 at tt held to 11.5 mW or 11.6 mW.

Figures
-------

The figures are the search's own for the point of the second search, and
no project command reproduces them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Band floor at code 4 (dB)
     - not taken
     - 9.59
     - not taken
     - not taken
   * - Band floor at code 5 (dB)
     - not taken
     - 9.98
     - not taken
     - not taken
   * - Margin at the lower code (dB)
     -
     - -0.49
     -
     -
   * - S11 at 5 GHz (dB)
     - -7.55
     - -7.22
     - not taken
     - -7.29
   * - Noise figure, worst (dB)
     - not taken
     - 4.11
     - not taken
     - not taken
   * - Supply power at code 4 (mW)
     - 11.48
     -
     -
     -

Apart from mu at fast_cold, stability and start-up were not among the
figures judged. S11 at slow_hot ended
at -7.22 dB, next to the -7.2 dB that the search allowed, and the floor and
S11 pull against each other through the gate capacitance on RFIN.

Outcome
-------

The attempt does not close the row, because the floor at slow_hot is still
under 10 dB at both codes (9.59 and 9.98 dB) on the schematic, with S11 at
slow_hot already at the search's bound.
