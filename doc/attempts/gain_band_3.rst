Band floor attempt 3: the drawn core and its shape changes
==========================================================

The third attempt is the committed core, drawing 3, with the point of the
third corner-closure search inside it. Three changes to the circuit's shape
were tried beside it: a resistor in the follower's gate, a bypassed source
resistor on M2, and a capacitor from OUT to X.

Sizing
------

The third search, the same scratch coordinate search as attempts 1 and 2
(not part of the project), started from the second point. The bench sink
was changed to one that sinks 102 uA at tt (the old one sank 95 uA), the
trim series switches were widened to 8 um, and the noise figure was held to
4.6 dB at fast_cold as well as at slow_hot. The other bounds were those of
attempt 1, on the schematic with the estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Band floor at code 4 (dB)
     - not taken
     - 9.56
     - not taken
     - not taken
   * - Band floor at code 5 (dB)
     - not taken
     - 9.97
     - not taken
     - not taken
   * - Margin at the lower code (dB)
     -
     - -0.48
     -
     -
   * - S11 at 5 GHz (dB)
     - -7.87
     - -7.57
     - not taken
     - -7.44
   * - Supply power at code 4 (mW)
     - 11.54
     -
     -
     -

The worse noise figure of slow_hot and fast_cold was 4.26 dB. On the
schematic ``signoff sim`` runs of ``sp`` gave S11 of -7.87, -7.57, -8.24 and
-7.44 dB at tt, slow_hot, slow_cold and fast_cold, and a run of ``ac`` gave
9.56 dB at slow_hot at code 4.

Shape changes on the schematic
------------------------------

The follower gate resistor and the bypassed M2 source resistor were tried on
the third search's point, on the schematic, before the drawing. Their figures
come from the same scratch search.

.. list-table::
   :header-rows: 1

   * - Change
     - Margin (dB)
     - Noise figure, worst (dB)
   * - none
     - -0.48
     - 4.26
   * - ideal resistor in the gate of M3, 100, 200 and 400 ohm
     - 0.04 to 0.07 above none
     - 4.58, 4.95 and 5.62
   * - 5 ohm source resistor on M2 with 5 pF across it, M2 widened to keep its current
     - -0.78
     - not recorded
   * - 3 ohm source resistor on M2 with 10 pF across it, M2 widened to keep its current
     - -0.60
     - not recorded

Neither change was kept. S11 and power are not recorded for them.

Drawing
-------

The third point was drawn three times. Each drawing was extracted and run
with ``signoff sim`` of ``ac`` and ``sp`` at slow_hot.

.. list-table::
   :header-rows: 1

   * - Drawing
     - Band floor at slow_hot (dB)
     - S11 at slow_hot (dB)
   * - 1, one row of 2 um fingers for each device
     - 8.74 at code 5
     - -6.68
   * - 2, short load row, RO and RVB beside M3, no RFIN track across X
     - 8.89 at code 5
     - -7.05
   * - 3, even finger counts in every segment
     - 9.07 at code 4
     - -7.11

The floor of each drawing is recorded at the code that the bench picked
only. Drawing 1 also missed the floor at tt (9.84 dB), and the other corners
of drawings 1 and 2 are not recorded.

Drawing 3 is the committed core. Its figures below are from the CI run of
commit 6401096 (``signoff run signoff/kasplen.toml``, every bench at every
corner on the extracted core), and the same run of commit 16306fb wrote the
same values.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Trimmed code
     - 5
     - 4
     - 4
     - 5
   * - Band floor at the trimmed code (dB)
     - 10.53
     - 9.07
     - 9.74
     - 11.31
   * - S11, highest from 0.1 to 5 GHz (dB)
     - -7.57
     - -7.11
     - -7.88
     - -7.33
   * - Noise figure, highest from 0.1 to 5 GHz (dB)
     - 3.92
     - 4.19
     - 3.56
     - 4.20
   * - Supply power at code 4 (mW)
     - 11.79
     -
     -
     -

The band floor at the other code is not recorded on the extraction. At ss the
trim bench picks code 4 in every one of its 30 mismatch samples (12.84 to
12.95 dB at 27 C), so code 4 is the code that slow_hot is judged at.

Capacitor from OUT to X
-----------------------

A capacitor from OUT to X was tried on the extracted core of commit 4b06511,
whose circuit and drawing are those of drawing 3. The CI run's ``ac`` and
``sp`` decks at slow_hot were run again with ngspice, with the capacitor
added to the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Band floor at slow_hot (dB)
     - S11 at slow_hot (dB)
   * - none (the CI run)
     - 9.07
     - -7.11
   * - 100 fF
     - 9.13
     - -6.81
   * - 200 fF
     - 9.12
     - -6.67

Only slow_hot was run, and the noise figure and power were not taken.

Outcome
-------

The attempt does not close the row, because the drawn core's floor is
9.07 dB at slow_hot and 9.74 dB at slow_cold, the peaking resistor buys at
most 0.07 dB of margin while the noise figure rises to 4.58 dB or more, the
bypassed source resistor loses margin, and the capacitor from OUT to X gains
0.06 dB while S11 misses its -7 dB limit.
