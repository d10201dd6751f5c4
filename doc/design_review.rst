Design review
=============

The plan was reviewed before any design work, and a second set of cases was
raised against it later. Both were checked against the kit and, where a
simulation could show a case, against the first-cut circuit. The table keeps
each failing case, how serious it was, what was done and the run that covers
it. Runs named here are benches of ``signoff/kasplen.toml`` unless a script is
named. Figures of the present circuit are from the release run
``signoff run signoff/kasplen.toml --release`` of commit b345a38, on the
extracted core. The K and mu of the first cut are from a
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
       binding row at 5 GHz. Met on the extracted core at every corner,
       -7.11 dB at slow_hot the worst, after the drawing's input wiring was
       cut from 58 to 32 fF.
     - ``sp`` at every corner
   * - R2
     - 5 GHz droop. RFOUT holds about 450 fF and the gain at 5 GHz fell to
       8.9 dB at tt.
     - serious
     - Simulation put the effective RFOUT capacitance near 750 fF, because
       the M2 gate-drain capacitance is fed back through the 25-ohm source
       impedance. Sizes were searched in simulation for the flattest gain at
       tt and slow_hot, and the bleed's current reuse raises the
       transconductance without current. Still open on the extracted core
       at slow_hot (9.07 dB) and slow_cold (9.74 dB), listed in
       ``signoff/pending``.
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
       routine takes the first 1 dB deviation in either direction. The
       0.98 dB rise near -10 dBm that the first cut showed at slow_cold came
       from reading each level 8 ns after a cold start. With each level
       settled, the gain at slow_cold does not rise and falls by 1 dB at
       -8.54 dBm, and only fast_cold expands first, by 0.18 dB.
     - the ``p1db`` row at every corner, whose figure now counts a 1 dB
       rise, with ``expansion_db`` printed
   * - C4
     - A bleed on the load's gate line runs near gm/ID 10, so its noise term
       lifts the noise figure at 5 GHz to about 5.5 dB at slow_hot.
     - serious
     - Held for the plan. The bleed has its own gate node (A1).
     - project row ``bleed_noise`` (``noise.term_5g_bleed`` at most 0.45,
       worst 0.27 at slow_hot)

Review of the first cut
-----------------------

The first cut as built was read against the specification with its benches
and operating points, and single-corner ``signoff sim`` probes stand behind
D1, D2 and D4. D5 to D8 were hand calculations.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Start-up at slow_cold. RFOUT left its 10 mV band 2.33 us after the
       supply reached 90%, following the bleed gate VB (200 kohm of rhigh
       against about 2 pF).
     - serious
     - The bleed gate resistor was halved to 100 kohm, which keeps the gate's
       high-pass corner near 0.9 MHz (see ``doc/design_failures.rst``).
     - ``startup`` at every corner, row ``startup``
   * - D2
     - NMOS against PMOS. M3 and the bleed share one gate-source voltage, so
       at sf, 85 C, 1.14 V the split of the M2 current left a band floor of
       9.0 dB.
     - serious
     - Run at sf and fs at both ends of temperature and supply, with the
       other crossings (``make crossings``, ``doc/crossings.rst``). On the
       extracted core of commit 0de4890 the floor is 9.32 dB at sf, 85 C, 1.14 V, where the
       trim picks code 3, and it misses at three other hot crossings. These
       are listed with the band floor in ``signoff/pending``.
     - crossings run
   * - D3
     - The noise bench read device names and the op bench ``@`` parameters,
       which the extraction renumbers.
     - serious
     - Both are command benches that group the devices of the simulated
       netlist by model and terminal nets (``kasplen/devices.py``). A device
       that no rule knows, or an empty group, fails the run, and the terms
       with the source must add up to the whole output noise.
     - ``noise`` and ``op`` on the extracted core; ``tests/test_devices.py``
   * - D4
     - Extracted devices. Every finger is its own device with pre_layout = 0,
       which adds 3% to Cgd and 6% to Cgg, and at slow_hot the trim picks
       code 3, where the floor was 8.65 dB.
     - serious for gain_band
     - The sizes were searched for the floor at the lower of the two codes
       that a corner can pick, with the wire loads estimated, and the drawing
       was reworked to cut the wiring on X, OUT and RFIN (three attempts of
       each in ``doc/design_failures.rst``). On the extraction every trim
       sample at ss picks code 4, where the floor is 9.07 dB at slow_hot. It
       is listed with its figure.
     - ``ac`` at slow_hot on the extracted core
   * - D5
     - The shared trim search ran at the operating point of t = 0, so a
       ramped deck gave eight equal gains and code 0.
     - serious for start-up
     - The search forces ramp = 0, and a deck ramps only after it. Eight
       gains within 0.1 dB, or one that is not finite, stop the run with an
       error.
     - ``startup`` printing its code (5 at tt)
   * - D6
     - The 12-ohm output resistor's noise term was never printed (0.18 at
       5 GHz at slow_hot by hand).
     - minor
     - The term is printed. The resistor is now 7 ohm, the least that keeps
       mu at 1.15 at fast_cold on the extraction, where no resistor gave 1.02 on the schematic.
     - ``noise`` (``term_5g_ro``, 0.11 at slow_hot); ``sp`` (mu)
   * - D7
     - The reference term held only MPREF and the bench's sink, not the
       44 kohm filter resistor or the trim switches.
     - minor
     - The term now holds MPREF, the filter resistor, both devices of the
       bench mirror and the trim switches and inverters. It came to 0.12 at
       fast_cold, so the series switches were widened from 1 to 8 um.
     - project row ``reference_noise`` at every corner
   * - D8
     - IBIAS sat near 0.31 V at the slow corners, where the bench's 4/1 um
       sink was at the edge of saturation (in triode at slow_hot).
     - minor
     - The bench mirror is 64/2 um, which keeps its sink saturated at every
       corner and within 2% of 100 uA at tt. The port table gives the
       pin's level.
     - ``op`` at slow_cold (``sink_margin_v``)

Review of the drawn core
------------------------

The drawn core of commit 4b06511 was read against the specification with its
netlist, benches, layout, model and results, and probes ran the extracted
decks of its CI run with ngspice. The figures of the fixes are from the
release run of commit b345a38 unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - The model's gain was set to equal the transistors at 1 GHz, and
       model_gain compared them at 1 GHz, so the row (3e-5 dB) checked only
       the Verilog-A arithmetic.
     - serious
     - Gain and poles are one least-squares fit of the decade sweep, with
       any point within 1% of 1 GHz left out, and the model is compared at
       1 GHz at the trimmed code. The code table is taken at 27 C and
       1.2 V, so codes 0 and 7 are also simulated at the corner on both.
       The 1 GHz error is 0.0012 dB at worst, and the code error 0.34 dB at
       fast_cold, where the code steps are wider than at 27 C.
     - ``model``: row ``model_gain``; project row ``model_codes``
       (``code_error_db`` at most 0.5 dB)
   * - E2
     - The model's cubic came from 1 GHz compression between -25 and
       -10 dBm, where the gain expands, and gave an IIP3 at 2.4 GHz of
       8.69 dBm at tt against 3.98 dBm from a transistor two-tone.
     - serious
     - A two-tone sweep of the extracted core at tt (0.3 to 4.5 GHz, 50 MHz
       apart, -30 dBm, probe runs on the extraction of commit 4b06511) showed that the third-order product lags the signal
       more as the frequency rises, as if part of it passed a pole near
       1.7 GHz, so the IIP3 rises from 0.9 to 6.7 dBm over the band. The
       model holds an instantaneous cubic and a cubic behind a pole of its
       own, fitted from two-tone runs at 1 and 4 GHz, and is judged against
       the core's two-tone at 2.4 GHz. The model gives 3.64, 2.10, 2.83 and
       0.49 dBm at tt, slow_hot, slow_cold and fast_cold against 3.98, 1.81,
       3.00 and 0.71 dBm on the transistors, 0.34 dB apart at worst.
     - ``model``: project row ``model_iip3`` (``iip3_error_db`` at most
       1 dB) and stretch row ``iip3_core``
   * - E3
     - The P1dB sweep ended at -10 dBm with no 1 dB move, so the printed
       -10 dBm was a bound.
     - minor
     - The tone steps up to +5 dBm in one transient, in 2 dB steps from
       -12 dBm, and each step settles before it is read, because the slow
       gates of M3 and the bleed are pumped by a large tone. The crossing is
       interpolated, and a sweep with none fails the run. The gain falls by
       1 dB at -8.04, -11.54, -8.54 and -5.99 dBm at tt, slow_hot, slow_cold
       and fast_cold.
     - ``p1db`` at every corner; ``tests/test_compression.py``
   * - E4
     - The band floor stays at 9.07 dB at slow_hot after three sizing
       attempts, three drawing steps and three shape changes, the last a
       capacitor from OUT to X (+0.06 dB, S11 to -6.81 dB).
     - serious
     - Recorded out of reach in the locked row, with the three attempt
       records in ``doc/attempts/``. It stays printed as unmet with its best
       figure and in ``signoff/pending``.
     - ``ac`` at every corner; release run
   * - E5
     - The supply power is 11.79 mW at tt, twice the headline of about
       6 mW, and no change that adds current has room.
     - minor
     - None at the full point. The low-power operating point (M3 below)
       reaches 6.34 mW at tt over 0.1 to 2.5 GHz.
     - ``power`` at tt
   * - E6
     - At fs the trim picks code 7, the top of its range, and the trim row
       is judged at tt, ss and ff only.
     - minor
     - The trim bench ran once with 30 samples at sf and fs with both
       passives corners (``doc/crossings.rst``). Every sample lies within
       12.5 to 13.5 dB, and at fs with bcs passives every sample picks
       code 7, 12.74 dB the lowest.
     - ``make crossings``
   * - E7
     - The hard macro had no LEF abstract, so a digital flow could not place
       it.
     - minor
     - ``layout/kasplen.py`` writes ``build/layout/kasplen.lef`` from the
       drawing: a CLASS BLOCK macro of the drawn size, each port a pin on the
       metal under its label, and the other metal under OBS.
     - ``lef`` of ``signoff/kasplen_core.toml``
   * - E8
     - Found after release: the view's noise current, scaled outside
       ``white_noise``, added nothing once compiled; its noise figure read
       up to 2.5 dB low.
     - serious
     - The scale is inside the noise power.
     - ``model``: project rows ``model_noise``, ``lp_model_noise``
   * - E9
     - Found after release: the documents had the typical process meet the
       band floor when hot, the power-down current tens of nA when hot, and
       the gain's input voltage unnamed.
     - minor
     - Documents corrected; gain is v(RFOUT)/v(RFIN).
     - documents only

Review of the modes
-------------------

The plan's power-down pin was read before it was built, by a reviewer with
the specification, the netlist, the README and the plan (M1 to M5). The
change as built was then read by a second reviewer who had no part in it,
with only the specification, the netlist before and after, their difference
and a one-page description of the change (P1 to P7). That reviewer ran probe
decks of their own on the schematic, with a bench sink of their own, and did
not see the layout, the project's benches or the model. The figures of the
fixes are from the CI run of commit 5b35a0b, on the extracted core, unless a run
is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - A PMOS series switch between IBIAS and the MPREF diode node has only
       the node's own 0.30 to 0.50 V of gate drive against a threshold of
       0.47 to 0.54 V, so it would leave the macro unbiased when on.
     - serious
     - The switch MSR is an NMOS gated by PDB, outside the diode so that its
       drop does not move the mirror. At 41.4 um it drops 4 mV at 100 uA,
       and the bench sink keeps 0.10 V of VDS above VDSAT at slow_hot
       (``op`` on the schematic).
     - ``power`` at tt; ``pd``: project rows ``pd_current`` and ``wakeup``
   * - M2
     - The trimmed bleed segments' source switches followed the trim pins, so
       in power-down a pin at VDD kept its segment on as a diode-connected
       PMOS into the mixer's 2 kohm (VB follows OUT through a resistor with
       no DC current), about 0.3 mA at code 4 or 5.
     - serious
     - The switch gates come from NAND(TRIMn, PDB). The planted fault that
       leaves MW2 on its trim inverter draws 301 uA in power-down at
       slow_hot (``signoff sim`` of ``pd`` on the faulted extraction).
     - ``pd`` at every corner at the trimmed code; fault
       ``tests/cases/fault_bleed_nand.patch`` (``spec:pd_current``)
   * - M3
     - At the low-power reference current the gain at a fixed code drops by
       1.0 to 1.5 dB, so trim picks code 6 or 7 and the power at that code
       is 7.0 to 7.4 mW.
     - serious
     - Checked on the extraction at 50 uA: trim picks code 6 and the power
       at that code is 8.07 mW at tt, 0.7 to 1 mW over the estimate
       (design failure "Power of the low-power point at 50 uA"). The
       reference was lowered to 33 uA, with no change to the circuit: the
       trim climbs to code 7, whose bleed segments add transconductance
       with no current of their own, and the power at the trimmed code is
       6.34 mW at tt. Every low-power row is met at its corners (the CI run
       of commit 2ec4640), the trim sits on its top code at tt, ss and ff,
       and at fs it runs out, 11.18 to 12.11 dB, listed in
       ``signoff/pending``. Low-power attempt 1 holds the sweep from 30 to
       100 uA.
     - ``lp_power``, ``lp_gain_trim`` and the other ``lp_`` rows; the
       crossings run at sf and fs
   * - M4
     - Once its switch opens, nothing holds the IBIAS pin.
     - minor
     - A 0.5 um NMOS (MDI) holds IBIAS at VSS in power-down. The bench's own
       mirror cannot pull the pin below VSS.
     - ``pd`` with the bench's sink attached
   * - M5
     - The MB0 switch degenerates the base bleed segment, so the on-state
       rows cannot stay exactly as they were.
     - minor
     - MW3 is 177.8 um, twice the width per segment width of the trimmed
       segments' switches (14 mV at 1 mA, design failure "Degeneration of
       the base bleed segment"). The band floor at slow_hot moved from 9.07
       to 9.00 dB, and its pending row takes the new figure. Every on-state
       row that was met is met.
     - the whole CI run
   * - P1
     - In power-down RFIN falls to 0.03 to 0.11 V, so on waking the
       off-macro DC block must recharge through about 100 ohm, and the
       wake-up time grows with the block. From a settled power-down at
       slow_cold on the extracted core it is 1.45 us with 1 nF, 1.77 us
       with 2.2 nF, 2.22 us with 4.7 nF and 4.01 us with 10 nF (the ``pd``
       deck with the block changed by hand).
     - serious
     - The ``pd`` bench also wakes the macro from its power-down operating
       point, where RFIN sits at 0.03 to 0.10 V, since after its 10 us off
       RFIN was still near 0.3 V. The datasheet gives 2.2 nF as the largest
       DC block for the 2 us wake-up; the benches use 1 nF, 1.6 ohm at
       0.1 GHz. Holding RFIN at its level in power-down would need M1 and
       M2 biased.
     - ``pd`` with 1 nF in CI; the larger blocks by hand, once
   * - P2
     - PD drove the 178 um gate of MW3 straight from the pin, so noise on PD
       modulated MB0's source: -47 dB from PD to RFOUT at 1 GHz (the
       reviewer's probe), against -64 dB from TRIM2.
     - minor
     - PD is buffered twice in the macro, and PDI drives MW3 and MDI from the
       macro's own rails. From PD to RFOUT is then -104 to -121 dB from 0.1
       to 5 GHz at tt (AC run of the ``pd`` deck on the schematic).
     - the AC probe, by hand; ``pd``
   * - P3
     - MSR takes 4 mV off the compliance of the bias generator at IBIAS.
     - minor
     - None. The bench's sink keeps 0.10 V of VDS above VDSAT at slow_hot
       and 0.17 V at slow_cold (``op`` on the schematic), and the datasheet
       gives the pin's level.
     - ``op`` by hand
   * - P4
     - The MB0 switch costs more gain at low codes, 0.10 to 0.16 dB at
       code 0 against 0.05 to 0.07 dB at code 7 (the reviewer's probe).
     - note
     - The netlist gives the range. Trim restores the 1 GHz gain, and the
       band rows are taken at the trimmed code.
     - ``ac``, ``trim``
   * - P5
     - No row judged the new function.
     - minor
     - Project rows ``pd_current`` (at most 2 uA), ``wakeup`` (at most
       2 us) and ``recovery`` (at most 1 us) at every corner.
     - ``pd``, ``recovery``
   * - P6
     - On waking, RFOUT steps to about 1.2 V within 5 ns and stays 0.2 V
       above its level for 250 to 310 ns, because VB starts at VSS and the
       bleed turns fully on when its switches close (the reviewer's probe).
     - note
     - The datasheet tells the mixer to be enabled after the LNA has woken.
     - ``pd`` records RFOUT; ``doc/img/power_down.png``
   * - P7
     - An undriven PD floats, and at mid-rail the macro is neither on nor
       off (9 to 12 mA).
     - note
     - The datasheet requires PD to be driven from the macro's own supply,
       like the trim pins.
     - none

Review of the differential version
----------------------------------

The plan of the differential macro was read before it was built, by a
reviewer with the specification, the plan, the released core's netlist and
its results, who worked the cases by hand (V1 to V5). Each fix below was
built as planned. The figures are from the CI run of commit e1ee019 on the
extracted halves, unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - The core's p1db deck ran 1200 s a corner in the CI run of commit
       5aca430. On two halves the same deck would run past the 30 minutes
       of CI on its own. The plan took a differential IIP2 under mismatch
       to be a product beneath what a transient reads, and gave it to a
       model of two sampled halves.
     - serious
     - The core's p1db deck was shortened to 5 to 6 minutes a corner before
       this version. The differential P1dB deck runs from ``make
       diff-p1db`` at the four corners outside CI (case W3), and its row is
       listed in
       ``signoff/pending``. The differential IIP2 comes from transistors:
       the two-tone reads the product under mismatch 25 dB or more over
       its floor, so the row draws 30 samples at tt, slow_hot and
       fast_cold (case W1), at -25 dBm a tone. Its tones rise over 5 ns,
       which puts the floor without mismatch at +89.4 dBm or more for both
       products at the three corners, and the readings at -25 and -20 dBm a
       tone agree within 0.63 dB on the worst samples at tt and fast_cold.
     - CI wall time in the README; ``balance`` (its IIP2) at tt, slow_hot and fast_cold
       with 30 samples; ``make diff-iip2`` (floors); ``make diff-p1db``
   * - V2
     - Crossing capacitors from RFINP to RFOUTN and from RFINN to RFOUTP
       see a half's gain of 2.82 at about 131 degrees at 5 GHz and
       slow_hot, which puts about -5.4 mS on each input for 80 fF, so
       Sdd11 rises from -7.13 dB to about -6.5 dB and the floor drops.
     - serious
     - No crossing capacitors. No value was tried, so no sweep is recorded.
     - ``sp`` of the differential configuration at every corner: Sdd11,
       mu of Sdd and mu of Scc
   * - V3
     - Two antiphase sources with 50-ohm resistors of their own, or a
       controlled-source balun behind a resistor, add a third noisy
       resistor, and ngspice's .noise cannot correlate two sources.
     - serious
     - One 50-ohm source through a noiseless balun of coupled inductors
       with k = 1. The figure is the noise that the circuit adds, referred
       to the input, over that of 50 ohm at 290 K (``benches/noise_figure.inc``),
       because ngspice 45 put the old ``rs ... temp=16.85`` at 317 K
       (``doc/design_failures.rst``).
     - ``noise`` at every corner; ``tests/test_differential.py``: each half
       a 50-ohm resistor at 290 K reads 3.0103 dB (3.0114 dB at 0.1 GHz,
       where the 10 uH primary shunts the source)
   * - V4
     - scikit-rf's mixed-mode waves refer the common mode to 25 ohm and the
       differential mode to 100 ohm, so \|Sdc21/Sdd21\| is half the voltage
       ratio, and a -30 dB row read that way passes 6.3% of mismatch.
     - minor
     - The conversion row is the voltage ratio A_dc/A_dd from two AC runs
       of one draw, the common mode driven from the balun's centre tap
       (``benches/diff/balance.inc``).
     - ``tests/test_differential.py``: halves of gain 4.59 and 4.5 read
       -34.07 dB, and supply gains of 0.11 and 0.10 read -40 dB
   * - V5
     - Trim picks code 5 at tt, and each code adds about 0.8 mA a half, so
       the differential macro draws more at its trimmed code than at the
       mid code that the core's row names.
     - minor
     - The differential power row is taken at the trimmed code (at most
       26 mW), and the README gives both macros' power at mid code and at
       the trimmed code.
     - ``power`` of the differential configuration at tt: 25.37 mW at the trimmed code 5 against 23.53 mW at mid code 4

The reviewer also found the shared IBIAS pin, the shared PD and trim pins in
power-down, and noise cancelling behind a centre-tapped balun sound. The
shared IBIAS pin shows in the balance rows, which draw 30 samples of both
halves at tt, slow_hot and fast_cold.

Review of the second-order figures
----------------------------------

The plan of the differential second-order figures was read by a reviewer
with the specification and the differential plan, who worked the cases by
hand (W1 to W4). The fixes and their runs are on the extracted halves of
commit 7b4ce48, whose core is the released one.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The differential ``iip2`` row read a model figure with no samples and
       no corners. A two-tone bench wired to it would run once a corner
       without mismatch, read the bench's floor and pass +40 dBm whatever
       the macro does.
     - serious
     - The row reads the transistor two-tone of the ``balance`` deck
       (``balance.iip2_dbm``, the worse
       of the 0.1 and 4.1 GHz products at -25 dBm a tone) with 30 samples at
       tt, slow_hot and fast_cold. The reader is told the level and checks
       it against the source's EMF in the record.
     - the row's 90 samples in the CI run; ``tests/test_iip2.py`` (a record
       whose source holds another level fails)
   * - W2
     - The balance that a balun needs for +40 dBm, taken at tt without
       mismatch, is about ten times too loose, because the balun's product
       adds as a vector to the halves' own, and the worst sampled corner may
       miss with a perfect balun.
     - serious
     - The datasheet gives the IIP2 against the balun's imbalance from
       transistor runs, with the closed form beside them, and the allowance
       at each sampled corner with the balun's product added in phase to
       the worst sample's. At slow_hot and fast_cold no balance is enough,
       because the halves alone miss +40 dBm there.
     - ``make diff-balun``; ``tests/test_balun.py``; the datasheet's table
   * - W3
     - Starting the P1dB's levels near the crossing takes a compressed gain
       as the reference and saves under 10%, since the holds for the bias
       pumping set the deck's time.
     - serious
     - The holds were scaled by each corner's pumping time constant over
       slow_cold's (110 to 240 ns), with the small-signal step kept. tt and
       slow_hot stayed within 0.06 dB of the deck they replace, but
       fast_cold moved by +0.145 dB, over the 0.1 dB allowed, and the slow
       corners still run 11 and 12 minutes. The scaled holds were not kept,
       and the deck runs outside CI at the four corners, since CI is at
       28.9 minutes without it.
     - ``make diff-p1db`` at the four corners and the trial, recorded in
       ``doc/verification.rst``
   * - W4
     - A threshold offset per device group cannot be planted as written,
       because the kit's MOS subcircuits take no ``delvto`` and the
       extraction writes every finger as its own device.
     - serious
     - The fingers of each group are picked by their nets in the extracted
       netlist, and the offset is a DC source in series with the group's
       gate, each group at its own 1 sigma from the kit's mismatch.
     - the root-cause table in ``doc/design_failures.rst``, section
       Differential IIP2 under mismatch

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
   * - A3
     - The power-down pin PD: an NMOS reference switch outside the MPREF
       diode, a pull-up on the diode node, an IBIAS hold, Rb's top on PDB,
       a source switch on MB0, NAND-gated bleed switches, and PD buffered
       to PDI for the MW3 gate.
     - M1, M2, M4, M5 and P1 to P7 above; every on-state row in the CI run.
