Design review
=============

The plan was reviewed before any design work, and a second set of cases was
raised against it later. Both were checked against the kit and, where a
simulation could show a case, against the first-cut circuit. The table keeps
each failing case, how serious it was, what was done and the run that covers
it. Runs named here are benches of ``signoff/kasplen.toml`` unless a script is
named. Figures of the present circuit are from the ``signoff run`` of
``.ci/run`` on this commit. The K and mu of the first cut are from a
``signoff sim`` run of the ``sp`` bench at tt and scratch runs at the other
corners, and the flat trim of R4 from a ``signoff sim`` run of the ``ac``
bench on that version.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Input capacitance. M2 drives RFOUT, so its gate-drain capacitance is
       multiplied by one plus the whole gain. At gm/ID 15 the input reached
       0.65 to 1.2 pF and S11 at 5 GHz -4 to -6.9 dB.
     - serious
     - The kit was measured first (``gmid/gmid.py``). With the plan's
       transconductances the gate capacitance alone is 0.75 to 1.5 pF at
       gm/ID 8 to 12 (``gmid/conditions.py``). The matching and auxiliary
       devices stay at minimum length, part of the auxiliary
       transconductance comes from the bleed (see A1), and S11 is the
       binding row at 5 GHz. Still open at slow_hot and fast_cold
       (-6.8 and -6.9 dB), listed in ``signoff/pending``.
     - ``sp`` at every corner
   * - R2
     - 5 GHz droop. RFOUT holds about 450 fF and the gain at 5 GHz fell to
       8.9 dB at tt.
     - serious
     - Simulation put the effective RFOUT capacitance near 750 fF, because
       the M2 gate-drain capacitance is fed back through the 25-ohm source
       impedance. Sizes were searched in simulation for the flattest gain at
       tt and slow_hot, and the bleed's current reuse raises the
       transconductance without current. Still open at slow_hot (9.3 dB),
       listed in ``signoff/pending``.
     - ``ac`` at every corner, gain at 1 and 5 GHz printed
   * - R3
     - Cancelling ratio. With gm2/gm3 near 3 against 1 + Rf/Rs = 5, 41% of
       the M1 noise remained and the noise figure reached 5.3 to 5.5 dB at
       slow_hot.
     - serious
     - The auxiliary transconductance (M2 with the bleed) is sized against
       gm3 for 1 + Rf/Rs. The noise bench prints each device's noise factor
       term.
     - ``noise`` at every corner, terms of M1, load, Rf, M2, M3, bleed and
       reference at 0.1, 2.4 and 5 GHz
   * - R4
     - Trim range. With M2 and M3 following the load current the gain hardly
       moved with the code.
     - serious
     - Met in simulation exactly as found: with the bleed and M3 sharing one
       gate-source voltage the gain moved by 0.2 dB over all codes. The bleed
       segments now follow the trim bits, so M3 keeps its current and the
       gain rises with the code.
     - ``trim`` at tt, slow_hot and fast_cold with 30 samples, every code's
       gain and ``end_code`` printed
   * - R5
     - The ``sp`` deck's own trim search saw its 50-ohm output port and
       returned an end code.
     - serious
     - The ``sp`` deck searches on a second copy of the macro with the mixer
       load.
     - ``sp``, ``trim_code`` printed
   * - R6
     - Loop margin of the Rf loop was ill-defined with the source attached.
     - serious
     - Replaced by the Edwards-Sinsky factor mu with Rollett K. The first
       cut had K of 0.70 and mu of 0.85 near 15 to 20 GHz at tt, so a 12-ohm series
       resistor was added at RFOUT (A2). K is now 1.6 and mu 1.28 or more.
     - ``sp`` at every corner, ``k_min`` and ``mu_min``
   * - R7
     - Configuration kind. The models configuration has no DRC or LVS.
     - serious as written
     - The drawn core gets its own analog configuration. Not covered yet,
       because the core is not drawn.
     - pending (``layout``)
   * - R8
     - Trim polarity. A PMOS series switch driven from a pin turns its
       segment off at VDD.
     - minor
     - The load segments are switched at their gates, so a pin at VDD adds
       its segment and the gain rises with the code.
     - ``trim``, every code's gain printed; ``power`` at code 4

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A bleed mirrored 48 times from MPREF carries the reference noise to
       RFOUT uncancelled, and an ideal bench sink hides it.
     - serious
     - Held for the plan. The bleed is no longer mirrored from the
       reference (A1). The reference reaches only the load, whose noise
       cancels, through a 1.8 MHz filter on VBP. Every bench draws IBIAS
       through a kit NMOS mirror, and the noise bench prints the term of the
       reference devices.
     - project row ``reference_noise`` (``noise.term_0g1_ref`` at most
       0.05, worst 0.0009 at fast_cold)
   * - C2
     - A trim search with ``alterparam`` and ``reset`` could draw a new die
       at each code and pick the best of eight.
     - serious
     - The trim bench changes the pins with ``alter`` and never resets, so
       one draw holds for every code. It simulates code 0 again at the end
       and prints the difference.
     - project row ``trim_one_die`` (``trim.repeat_delta_db`` at most
       0.001 dB over the 90 trim runs, all 0)
   * - C3
     - M3 runs on a small difference of large currents and cuts off at
       slow_cold from about -28 dBm, and a follower that cuts off expands the
       gain, which a compression search does not see.
     - serious
     - Held for the plan. The bleed shares the gate-source voltage of M3,
       so M3 takes a share of the M2 current instead of the difference, and
       the bleed segments take the current that the code adds. The P1dB
       routine takes the first 1 dB deviation in either direction. At
       slow_cold the gain moves by less than 1 dB up to -10 dBm (its largest
       rise is 0.98 dB, near -10 dBm).
     - the ``p1db`` row at every corner, whose figure now counts a 1 dB
       rise, with ``expansion_db`` printed
   * - C4
     - A bleed on the load's gate line runs near gm/ID 10, so its noise term
       lifts the noise figure at 5 GHz to about 5.5 dB at slow_hot.
     - serious
     - Held for the plan. The bleed has its own gate node (A1).
     - project row ``bleed_noise`` (``noise.term_5g_bleed`` at most 0.45,
       worst 0.27 at slow_hot)

Architecture changes
--------------------

These changed the plan after its review. Each was checked by the cases above
and by the runs named.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Id
     - Change
     - Cases checked
   * - A1
     - The bleed gate is biased from RFOUT through 200 kohm and driven at RF
       from RFIN through a MIM capacitor. The bleed then shares the
       gate-source voltage of M3 at DC and adds its transconductance to M2
       at RF, with no current of its own.
     - Reference noise (C1), M3 starvation (C3), bleed noise (C4), the
       high-pass corner of the bleed gate against the 0.1 GHz band edge
       (``ac``), start-up of the extra slow node (pending ``startup``).
   * - A2
     - A 12-ohm rsil resistor in series with RFOUT.
     - K and mu above 1 at every corner (``sp``), gain at 5 GHz into the
       mixer load (``ac``).
