Design failures
===============

Each failure met while designing Kasplen is kept here with its cause
and its fix. Figures are from ``signoff sim`` runs at single corners, on the
extracted core once it was drawn, or from scratch ngspice decks and search
scripts that are not part of the project, and each says which. The whole
present circuit's figures are in the README, from the run of ``.ci/run``.

Input capacitance of the planned point
--------------------------------------

The plan's transconductances at gm/ID 9 to 10 need 100 to 120 um for M1 and
220 to 270 um for M2, which puts 0.9 to 1.1 pF of gate capacitance on RFIN
once both Miller factors are counted (``gmid/conditions.py``). The cause is
the gate-drain capacitance of M2, which sees the whole gain, at 0.45 fF/um in
the schematic model.

We moved M1 and M2 to higher current density and took part of the auxiliary
transconductance from the bleed, whose gate is driven at RF from RFIN. The
bleed's current is the M2 current, so its transconductance costs no power.

Gain droop at 5 GHz
-------------------

With the bleed only biased and the gate of M2 alone on RFIN, the gain fell
3.5 dB or more from 1 to 5 GHz at tt for every size tried in a scratch search,
so 13 dB at 1 GHz gave under 10 dB at 5 GHz. A scratch AC run of the output
admittance showed that the output node holds about 750 fF, not the planned
450 fF, because the M2 gate-drain capacitance is fed back through the
source impedance and M2 itself (Cgd2 times 1 + gm2 Rs/2). The first-stage pole
at X limits the follower path too, since the gain is taken from RFIN and the
X node then sees only Rf and the load.

The current-reused bleed raised the transconductance without current, and the
sizes were searched in simulation for the flattest gain. The droop from 1 to
5 GHz at tt is now 2.7 dB (13.0 to 10.3 dB). It is 3.5 dB at slow_hot (see
the open item below).

Trim with no effect
-------------------

In the first version the bleed took a fixed share of the M2 current, set by
its shared gate-source voltage with M3. The gain then hardly moved with the
code (13.44 to 13.67 dB at tt over all eight codes, not monotonic, in a
``signoff sim`` run of the ``ac`` bench on that version), because
every transconductance and output conductance scaled with the load current
and the gain is their ratio.

The bleed got trimmed segments on the same bits as the load, with PMOS source
switches. The current that a code adds to M2 now goes to the bleed, M3 keeps
its current changes little, and the gain rises with the code (10.4 to
14.2 dB at tt).

Rollett K below 1
-----------------

With 50-ohm ports the first cut had K of 0.70 and mu of 0.85 at tt in a
``signoff sim`` run of the ``sp`` bench, at the top of the band, and scratch
runs showed K near 0.67 at all four corners. The reverse path is the gate-drain capacitance of M2
and of the bleed, and the schematic devices have no gate resistance to damp
it (the kit's RF model, ``rfmode=1``, is stable on its own, but the drawn
devices are the standard ones).

A 12-ohm rsil resistor in series with RFOUT fixed it. K is now 1.6 or more
and mu 1.28 or more at every corner. Into the mixer load its pole is near
50 GHz, and in scratch runs it cost about 0.2 dB at 5 GHz. A 3-ohm stopper
at the M2 gate also worked there, but cost 0.2 dB of noise figure. The RF
model's behaviour is from scratch runs too.

S11 hidden by the sweep grid
----------------------------

The ``sp`` bench sweeps 40 points a decade, whose last point below 5 GHz is
4.73 GHz. S11 rises quickly there, so the reader reported the 4.73 GHz value
and the first cut looked 0.3 dB better at slow_hot than it is. The reader now
interpolates the S-parameters at a band edge that falls between two points,
and a test holds it to a known answer on and off the grid. Figures of S11
before that change are marked below as taken at 4.73 GHz.

First cut: 5 GHz gain and S11 at slow_hot
-----------------------------------------

At slow_hot the 5 GHz gain of the first cut missed (9.33 dB at code 4), and
S11 at 5 GHz missed at slow_hot and fast_cold (-6.82 and -6.94 dB). The two
rows pull against each other through the gate capacitance on RFIN. More
transconductance (wider M2 and bleed) flattens the gain and costs S11, and a
smaller input costs gain. At slow_hot the slow devices at 85 C lose
transconductance at the fixed reference current, while rsil rises by about
35% over its typical value and Rin moves up with it.

Three sizing attempts were made on the first cut. The first is from the
``signoff run`` of the first commit, the second from a scratch search harness
whose S11 sweep included 5 GHz, and the third from the ``signoff run`` of
``.ci/run`` on the first cut's last commit.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What was searched
     - Gain at slow_hot (dB)
     - Worst S11 (dB)
   * - 1
     - flattest gain at tt and slow_hot, S11 taken with the mixer on RFOUT
     - 9.04
     - -6.05 at slow_hot, at 4.73 GHz
   * - 2
     - S11 with 50-ohm ports and Rin centred at tt; the trimmed bleed
       segments on their own RF-grounded gate node were tried in the same
       search and lost gain
     - 9.56
     - -6.70 at slow_hot, -6.75 at fast_cold
   * - 3
     - slow_hot against the other corners held 0.25 dB inside their limits,
       then a coordinate search on the benches while their S11 was still
       taken at 4.73 GHz
     - 9.33
     - -6.82 at slow_hot, -6.94 at fast_cold

Corner closure: band floor at the lower code
--------------------------------------------

The band floor at slow_hot depends on the code that the trim picks at 27 C
and 1.2 V, and mismatch and the drawn devices move that pick by one code
either way. A code is only picked when its 27 C gain lies within half a step
of 13 dB, so its gain is at least 12.82 dB. We therefore judged each
candidate by the floor that the two codes around 13 dB would give if picked
at that edge::

    margin = min over both codes (floor at slow_hot - gain at 27 C) + 12.82 dB - 10 dB

The first cut has a margin of -1.20 dB (code 3 gives 8.80 dB from 12.82 dB).
Its droop is shared by two poles near 5 GHz. At slow_hot the output node holds
460 fF against 18.3 mS, a pole at 6.3 GHz, and the X node holds 215 fF against
7.6 mS, a pole at 5.6 GHz that the follower path sees too. The supply step
from 1.2 to 1.14 V costs 0.4 dB at 5 GHz, because the output sits at VDD less
the follower's VGS and M2's drain follows it down.

Three attempts were made, each with a scratch coordinate search (not part of
the project) over the finger counts and lengths. Each point was judged on the
trim table at tt, ss and ff (27 C, 1.2 V), the floor at slow_hot at both codes,
S11 at 5 GHz at tt, slow_hot and fast_cold with 50-ohm ports, the noise figure
at slow_hot (and at fast_cold in the third), and the supply power at code 4 at
tt. S11 was held to -7.2 dB, the noise figure to 4.6 dB and the power to
11.5 mW or 11.6 mW, and the estimated wire loads stayed in.

.. list-table::
   :header-rows: 1

   * - Attempt
     - What changed
     - Margin (dB)
     - Floor at slow_hot, codes 4 and 5 (dB)
     - S11 at tt, slow_hot, fast_cold (dB)
     - NF worst (dB)
     - Power (mW)
   * - 1
     - finger counts of M1, M2, M3, the bleed, the load unit and Rf, with the
       bleed gate resistor halved (see start-up below)
     - -0.66
     - 9.36, 9.76
     - -7.65, -7.33, -7.39
     - 4.25
     - 11.28
   * - 2
     - as 1, with the load length and the output resistor free; the search
       took the output resistor to zero, where mu fell to 1.02 at fast_cold,
       so it was fixed at 3 um (7 ohm, mu 1.17) and the search was run again
     - -0.49
     - 9.59, 9.98
     - -7.55, -7.22, -7.29
     - 4.11
     - 11.48
   * - 3
     - as 2 with the bench sink that D8 asked for (102 uA at tt, where the
       old one sank 95 uA), 8 um trim switches (D7), the noise figure held at
       fast_cold too, and the field's two peaking circuits tried on the
       result
     - -0.48
     - 9.56, 9.97
     - -7.87, -7.57, -7.44
     - 4.26
     - 11.54

In the third attempt a resistor in the follower's gate (100, 200 and 400
ohm, ideal) raised the margin by 0.04 to 0.07 dB and the noise figure to 4.58,
4.95 and 5.62 dB. M3's gate capacitance is only 14 fF, so the inductance
that it gives is near 0.1 nH, far from the 1 nH that would peak against the
output node. A bypassed source resistor on M2 (5 ohm with 5 pF, and 3 ohm
with 10 pF, M2 widened to keep its current) lowered the margin to -0.78 and
-0.60 dB, because the mirror loses current and the low-frequency gain that
the zero tilts against falls with it. Neither was kept.

The third attempt's point went into the drawing. On the schematic it met S11
at every corner (``signoff sim`` runs of ``sp``: -7.87, -7.57, -8.24 and
-7.44 dB at tt, slow_hot, slow_cold and fast_cold), and the band floor at
slow_hot was 9.56 dB at code 4 (``signoff sim`` run of ``ac``). The drawn
core's figures are in the next section.

Each of the three attempts has a record of its own with its figures at every
corner where it was run:

- Band floor attempt 1: corner-closure sizing
- Band floor attempt 2: corner-closure sizing with the load length free
- Band floor attempt 3: the drawn core and its shape changes, which holds the
  third point, the drawing steps and the peaking circuits above

Wiring of the drawn core
------------------------

The first drawing (179 x 102 um) placed each device in one long row of 2 um
fingers, with the load, M1 and M2, and the bleed rows each 100 to 130 um
long, RO and RFOUT at the far end from M3, and X carried along the whole load
row on a bridged strap. Its extraction put far more wire capacitance on the
signal nets than the estimates that the sizing had used:

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate (fF)
     - First drawing (fF)
     - Final drawing (fF)
   * - X
     - 15
     - 98
     - 50
   * - OUT
     - 20
     - 92
     - 66
   * - RFIN
     - 20
     - 58
     - 32
   * - G3
     - 15
     - 32
     - 27

The sums are of the ``Cw`` capacitors that ``signoff extract`` wrote into
``build/extracted/kasplen.spice``. With the first drawing the band floor at
slow_hot fell to 8.74 dB at code 5 and S11 to -6.68 dB, and the floor at tt
missed too (9.84 dB). Scratch runs of the extracted netlist with one net's
wire capacitors removed (not part of the project) showed the cost of each at
slow_hot: 0.68 dB of the 5 GHz gain for X, 0.54 dB for OUT and 0.08 dB for
RFIN, which set S11 instead. The X node is the pole that the follower path
sees, so every femtofarad there counts.

The drawing was reworked in three recorded steps, each extracted and run with
``signoff sim`` at slow_hot (``ac`` and ``sp``):

.. list-table::
   :header-rows: 1

   * - Drawing
     - What changed
     - Floor at slow_hot (dB)
     - S11 at slow_hot (dB)
   * - 1
     - one row of 2 um fingers a device
     - 8.74 (code 5)
     - -6.68
   * - 2
     - load at 3.35 um fingers (a row of 42 um instead of 150 um), RO and
       RVB beside M3, the X end of Rf turned to the array, one bridged
       strap for the load drains, the input gates joined by their bars so
       that no RFIN track crosses the X stubs, the capacitors spaced apart,
       and the M1 and M2 drain stubs run straight on to the bridged load and
       bleed straps
     - 8.89 (code 5)
     - -7.05
   * - 3
     - as 2, with even finger counts in every segment (M1 at 3.4 um, M2 at
       4.6 um, interleaved as three and four segments, MW1 and MW2 at
       4.04 um), so that fewer drain strips sit unshared at segment ends
     - 9.07 (code 4)
     - -7.11

The third drawing is the committed one (161 x 92 um). S11 now meets its limit
at every corner on the extraction, and the band floor at slow_hot and
slow_cold does not (see below). Extracting the devices alone showed that most
of what remains lies in their own metal, not in the wires between them:
about 55 fF of OUT's 66 fF is drain-to-source coupling inside M2, the bleed
and M3, and on X about 20 fF is inside the load, 8 fF inside M1 and 8 fF is
Cc's top plate. The figures of the drawn core at the four corners are in
Band floor attempt 3.

Band floor on the extraction
----------------------------

On the third drawing's extraction (``signoff sim`` runs of ``ac``) the band
floor is 10.53 dB at tt, 9.07 dB at slow_hot, 9.74 dB at slow_cold and
11.31 dB at fast_cold. The trim picks code 4 at ss in every one of the 30
mismatch samples of the ``trim`` bench (12.84 to 12.95 dB at 27 C, with
code 5 at 13.21 dB or more), so code 4 is the lower code that slow_hot can
pick, and it is the one judged. With the same netlist and every wire
capacitor removed, the floor at slow_hot would be 10.05 dB, and on the
schematic it is 10.12 dB (scratch runs). The finger-by-finger devices of
the final drawing cost only 0.07 dB, and the drawn metal costs 1.0 dB, more
than the gap of 0.93 dB. Most of that metal is inside the devices.

A scratch AC deck on the extracted netlist of commit c5aac8e at slow_hot and
code 4 shows where the droop sits. From 1.1 to 5.1 GHz the gain falls
3.47 dB (12.43 to 8.96 dB), and the matching stage's own gain from RFIN to
X falls 2.65 dB of it (8.38 to 5.73 dB), a pole near 5.3 GHz set by Rf
against the capacitance on X. The follower's coupling from X to its gate
stays within 0.02 dB. An ideal capacitance of -50 fF added to X lifts the
5.1 GHz gain by 0.40 dB, and the same on the output node by 0.30 dB, so X
is the stronger lever, and about 120 fF would have to leave X to close the
row by that node alone. A capacitor from OUT to X, which X sees as a
negative capacitance for the signal, raised the floor at slow_hot by only
0.06 dB at 100 fF and took S11 above its limit (Band floor attempt 3).

The locked row names the three attempt records as out of reach, and it
stays in ``signoff/pending`` with its best figure, 9.07 dB at slow_hot. The
power-down pin's source switch on MB0 took 0.07 dB more, to 9.00 dB in the
CI run of commit 0de4890. The
size levers left are small. By hand, running the load at a VSG near 0.95 V
would halve its width and take about 30 fF off X, worth about 0.3 dB at 5 GHz, but the
IBIAS pin would fall below 0.2 V at the slow corners. On the first cut's
schematic, 20% more reference current raised the floor at slow_hot by only
0.3 dB, and the supply power (11.8 mW at tt) leaves no room for it. Closing the row needs a change to the
circuit rather than to its sizes: an output node that holds less than the
bleed's trimmed segments and M2 put beside the mixer, or a bias whose
transconductance holds at 85 C.

Start-up at slow_cold
---------------------

The first cut settled 2.34 us after the supply reached 90% at slow_cold
(``signoff sim`` run of ``startup``), following the bleed gate VB, where
200 kohm of rhigh, which rises in the cold, meets about 2 pF. The gate
resistor was halved to 100 kohm. The high-pass corner of the bleed gate moves
to about 0.9 MHz, still far below the 0.1 GHz band edge, and the start-up
falls to 1.45 us at slow_cold on the schematic. On the extracted core it is
0.93, 1.14, 1.44 and 0.72 us at tt, slow_hot, slow_cold and fast_cold, in
the ``signoff run`` of ``.ci/run`` on commit 6401096.

Reference term with the switches
--------------------------------

Once the reference term held the trim switches and the filter resistor (D7),
it came to 0.12 at fast_cold at 0.1 GHz against the project row's 0.05, and
0.105 of it was the 1 um TRIM2 series switch, whose channel noise reaches the
segment gate below about 1 GHz while the cancelling is weakest at fast_cold.
The series switches were widened to 8 um, and the term is 0.033 at fast_cold
on the schematic (``signoff sim`` run of ``noise``).

Fault builds side by side
-------------------------

The project's CI run of commit bec2180 ended SIGNOFF FAIL on the faults item:
the build of ``fault_mpref_half_width`` stopped in ``make layout`` with
``FileNotFoundError: /tmp/bondpad_code_pre.py``. ``signoff run`` builds the
faults' copies side by side, and the kit's PCell library (its
``sg13g2_pycell_lib/__init__.py``, read here) writes each preprocessed PCell
module to the temporary folder under a fixed name, loads it and deletes it, so
one build removed the other's file. The run of the same commit on a clone here
had passed, as the collision depends on timing. ``make layout`` now gives each
build a temporary folder of its own under ``build/layout/tmp`` and takes a lock
in ``/tmp`` around KLayout, so the kit's PCells run one build at a time. Three
clones built side by side with it, and five rounds of three unlocked builds
side by side did not show the collision here, so the fix rests on the reading
of the kit's code and on the next CI run.

P1dB at the top of the sweep
----------------------------

The ``p1db`` bench ended at -10 dBm, and at no corner had the gain moved by
1 dB there, so the printed -10 dBm was a bound. Swept on to +5 dBm with one
8 ns transient per level, the gain at -8 dBm at tt read 0.65 dB above its
settled value, because a large tone pumps the gates of M3 and the bleed,
which are biased through 100 kohm with a time constant near 150 ns at tt and
270 ns at slow_cold (``signoff sim`` runs and probe runs on the extraction of
commit 4b06511). The bench now steps one tone from -35 to +5 dBm in a single
transient and reads each step over its last 8 ns, after 800 ns from -12 to
-2 dBm and 400 ns elsewhere. The crossing lies between -12 and -4 dBm at
every corner.

Model IIP3 from compression
---------------------------

The model's cubic term came from the 1 GHz gain at -25 to -10 dBm, where the
gain expands first, and its IIP3 at 2.4 GHz was 8.69 dBm at tt against
3.98 dBm from a transistor two-tone. Probe two-tones on the extraction of
commit 4b06511 at tt from 0.3 to 4.5 GHz showed that the third-order product
turns by about 30 degrees a GHz against the signal and falls with it, as if
part of it passed a pole near 1.7 GHz, so no single memoryless cubic holds
over the band. The model now has an instantaneous cubic and a cubic behind a
pole, fitted from two-tones at 1 and 4 GHz, and meets the transistors'
2.4 GHz two-tone within 0.34 dB at every corner.

Reference switch drop
---------------------

The power-down switch between IBIAS and the MPREF diode was first drawn at
10 um in the schematic. It dropped 16 to 19 mV at 100 uA over the corners,
and at slow_hot it left IBIAS at 0.283 V, under the 0.29 V down to which the
bench's sink stays saturated (``op`` operating points of the ``pd`` decks of
``signoff sim`` runs on the schematic). At 41.4 um, nine fingers of the M2
finger width, it drops 4 mV and IBIAS sits at 0.293 V at slow_hot.

Degeneration of the base bleed segment
--------------------------------------

The source switch of MB0 at the width ratio of the trimmed segments'
switches (88.9 um) dropped 25 mV at 1.1 mA and lowered the gain by 0.12 dB
over the band at tt and slow_hot, against the 0.05 dB the plan allowed
(``signoff sim`` runs of ``ac`` on the schematic). At twice that width it
drops 14 mV and costs 0.07 dB.

Wake-up after a short power-down
--------------------------------

The ``pd`` bench first woke the macro after 10 us in power-down, and read
1.27 us at slow_cold on the extraction. RFIN was then still at 0.29 to 0.40 V
over the corners (the CI run of commit 271216b), because only leakage
discharges the DC block in power-down, and it sits at 0.03 to
0.10 V at the power-down operating point. From there the wake-up at
slow_cold is 1.45 us with 1 nF and 2.22 us with 4.7 nF (``pd`` decks of
``signoff sim`` runs on the extracted core), where the short run had read
1.54 us with 4.7 nF on the schematic. The bench now also wakes the macro from the power-down operating
point and judges the longer time, and the datasheet's largest DC block went
from 4.7 to 2.2 nF.

Power-down current in the model bench
-------------------------------------

The model bench read 22.3 nA in power-down at tt as the bench supply less
the 100 uA of its reference, and 25.3 nA on a meter in the macro's own VDD,
where the ``pd`` bench read 20.1 nA (``signoff sim`` runs on the schematic).
The level of the last two-tone fit run stays set through ``alterparam``, so
the power-down transient ran with two -30 dBm tones at 2.4 GHz on a 4 ns
step. The level is now set to zero before that run, and the meter stays, so
that a current of nanoamperes is not read as the difference of two of
100 uA. Both benches then read 20.14 nA.

Trim search after a transient
-----------------------------

The ``power`` bench got a second run at the trimmed code, with the shared
trim search placed after its mid-code transient. At the low-power current
the search failed at tt with "the eight codes give one gain (8.31324 to
8.31324 dB)" (a ``signoff sim`` run on the extracted core). Its counters
had been created in the transient's plot, while each pass of the loop
returns to the const plot, so only code 0 was simulated. The search now
selects the const plot before it sets its counters, and its check of eight
equal gains stopped the run, as it was written to.

Power of the low-power point at 50 uA
-------------------------------------

The plan's low-power point lowered the reference current to about 50 uA,
and its hand estimate put the supply power at the trimmed code at 7.0 to
7.4 mW, with the trim near code 4. On the extracted decks of the CI run of
commit 5aca430 with the bench's reference at 50 uA, the 1 GHz gain at
code 4 fell from 12.62 to 11.72 dB at tt, the trim climbed to code 6
(12.80 dB at tt, 12.85 dB at slow_hot), and the power at that code was
8.07 mW at tt, against 6.99 mW at code 4 and the 6.5 mW target.

Cause: the estimate held the code and scaled the current. Each code adds a
load unit and a bleed segment, and at 50 uA it costs about 0.54 mW, so two
codes undid most of the saving. The gain is not a function of the load
current alone: the bleed segments that a code adds bring transconductance
with no current of their own, so at equal load current a higher code at a
lower reference gives more gain (13.04 dB at 40 uA and code 7 against
11.72 dB at 50 uA and code 4, 7.29 against 6.99 mW).

Fix: the reference was lowered further, past the point where the trim
reaches its top code. At 33 uA the trim picks code 7 at tt, slow_hot and
fast_cold, the power at that code is 6.34 mW at tt, and every low-power row
holds at the four corners (the sweep from 30 to 100 uA is in Low-power
attempt 1). The price is that the trim sits on its top code and corrects
nothing at the low-power point, and at fs it runs out (11.18 to 12.11 dB
over 60 samples, listed in ``signoff/pending``).

Source resistor of the noise benches at 317 K
---------------------------------------------

The noise benches held the source resistor at 290 K with an instance
temperature (``rs src blk 50 temp=16.85``) and took the noise figure as the
input-referred noise over 4kT0R. The known-answer test of the differential
macro, with each half a 50-ohm resistor, read 3.21 dB where 3.01 dB is
exact. In ngspice 45 a resistor's instance ``temp=T`` puts it at
T + 300.15 K: a bare resistor with ``temp=0`` read its noise at 300.15 K and
with ``temp=16.85`` at 317 K, whatever the circuit's temperature.

Cause: the source sat 27 K above 290 K, so its own noise was counted as
added noise. Every noise figure of the core from the ``noise`` and
``model`` benches read high, by 0.17 dB at tt (3.90 against 3.73 dB at
the worst point), and the noise factor terms read 9% low, since they were
taken over the source's own output noise.

Fix: the figure is now the noise that the circuit adds, referred to the
input, over that of 50 ohm at 290 K, with the source resistor's own share
taken out, so its temperature does not enter (``benches/noise_figure.inc``,
shared by the core's and the differential ``noise`` benches, and the same
three lines in the ``model`` bench). The terms are taken over 4kT0R times
the gain. Every noise row of the README and the datasheet comes from the
CI run of commit e1ee019, which is the first with the fix.

IIP2 of the half
----------------

The half's IIP2 from a transistor two-tone at 2.0 and 2.1 GHz, -30 dBm a
tone, is +5.98 dBm at tt on the extraction (the product at 0.1 GHz; +7.27 dBm
at 4.1 GHz), under the +20 dBm target of the stretch row ``iip2_core``.

Cause: the core is single-ended, so the square-law terms of M2, the bleed
and the follower M3 reach RFOUT with nothing to cancel them.

Fix: none in the core. Even-order cancellation is what the differential
macro is for. The differential row of at least +40 dBm now comes from
transistor two-tones with sampled mismatch (section Differential IIP2 under
mismatch below). The stretch row stays listed in ``signoff/pending``.

Differential IIP2 floor of a switched-on two-tone
-------------------------------------------------

The first differential two-tone switched both tones on at full amplitude at
t = 0. Without mismatch, where the halves' even-order products cancel, it
read +58.5 dBm at -20 dBm a tone and +48.7 dBm at -30 dBm on the 0.1 GHz
product at tt, so its floor moved dB for dB with the level, and readings
under mismatch rose by 1.5 to 4 dB from -30 to -20 dBm.

Cause: a sine switched on at full amplitude starts a linear transient in the
1 nF DC blocks and the balun's primary, with time constants of 100 to 200 ns.
Over the 10 ns window it is a ramp, which leaks into the 0.1 GHz term of the
fit about 78.6 dB under the tones. A cosine start (a 2 x 30 mV step) was
worse. A linear baseline in the fit removed part of the ramp but, over one
period of the spacing, trades it against the product itself.

Fix: the tones rise over 5 ns from a B source envelope
(``benches/two_tone.inc``). At -20 dBm a tone the floor is now +88.6, +84.7
and +88.5 dBm on the 0.1 GHz product and +80.5, +78.0 and +80.7 dBm on the
4.1 GHz product at tt, slow_hot and fast_cold. At -25 dBm, the row's level,
with the run stopped at 15 ns, it is +89.5 dBm or more for both products at
the three corners (``make diff-iip2``, ``doc/verification.rst``). The half's IIP2 at tt is unchanged (+5.98 and
+7.26 dBm).

Differential IIP2 under mismatch
--------------------------------

The differential ``iip2`` row misses at slow_hot and fast_cold. At -20 dBm
a tone, where the probes below ran, the worst of 30 samples read +37.63 dBm
at slow_hot (sample 10, 0.1 GHz product), +38.04 dBm at fast_cold (sample
17) and +40.92 dBm at tt (sample 13), with two samples under +40 dBm at each
of the two missing corners. On the worst samples the readings at -30, -25
and -20 dBm agree within 0.63 dB at tt and fast_cold, so they are
second-order products and not the floor. At slow_hot they fall by 1.9 dB
from -30 to -20 dBm, because higher-order terms add to the product there,
so the row is taken at -25 dBm, nearer the small-signal slope, where its
floor is still 45 dB over the limit. The row's figures in the CI run are
in the README.

Cause: mismatch of the follower M3 between the halves. With the fast_cold
deck and no mismatch, each device group of one half was given a threshold
offset of its own 1 sigma from the kit's mismatch (3.9 mV um for the NMOS
and 2.2 mV um for the PMOS, over the root of the group's gate area at the
trimmed code 5), by a DC source in series with the group's gate, the
group's fingers picked by their nets in the extracted netlist. The kit's
length mismatch (2 nm a finger, so 2 nm over the root of the finger count)
was planted the same way by editing the fingers' lengths.

.. list-table::
   :header-rows: 1

   * - Group
     - Gate area (um2)
     - 1 sigma
     - IIP2, offset on RFINP's half (dBm, 0.1 and 4.1 GHz)
     - IIP2, offset on RFINN's half (dBm)
   * - M3, threshold
     - 4.94
     - 1.76 mV
     - +51.4, +54.8
     - +51.7, +55.4
   * - M1, threshold
     - 13.26
     - 1.07 mV
     - +60.9, +55.3
     - +60.2, +55.5
   * - M2, threshold
     - 23.92
     - 0.80 mV
     - +61.6, +57.3
     - +62.4, +57.1
   * - bleed at code 5, threshold
     - 12.48
     - 0.62 mV
     - +62.4, +65.9
     - +61.6, +64.2
   * - load at code 5, threshold
     - 28.74
     - 0.41 mV
     - +68.9, +68.5
     - +71.0, +68.6
   * - MPREF, threshold
     - 0.74
     - 2.56 mV
     - under the floor
     - +81.5, +79.4
   * - bleed, length
     - 48 fingers
     - 0.29 nm
     - +61.0, +65.5
     -
   * - M3, length
     - 19 fingers
     - 0.46 nm
     - +63.4, +67.6
     -
   * - M1, length
     - 30 fingers
     - 0.37 nm
     - +68.7, +64.5
     -
   * - M2, length
     - 40 fingers
     - 0.32 nm
     - +73.5, +63.8
     -
   * - load, length
     - 39 fingers
     - 0.32 nm
     - +73.9, +73.4
     -

The products are linear in the offset (3 sigma on M3 reads +41.9 dBm, 9.5 dB
under 1 sigma). Sample 17's own draws, read from the run with ngspice's
``show``, put M3's threshold 3.68 mV and its length 1.36 nm apart between the
halves, and the bleed's threshold 1.78 mV. Planting the group means of
every group's threshold and length of that sample on the nominal deck reads
+42.5 dBm, and +65.1 dBm with M3's left out, so M3 carries the product. The
remaining 4.5 dB come from what the group means leave out (mobility, width,
the spread within a group and the passives). Ten seeds with MOS mismatch
alone read down to +38.96 dBm, and ten with resistor and capacitor mismatch
alone no lower than +55.4 dBm. These probes ran ngspice on copies of the
decks that ``signoff sim`` wrote for commit 7b4ce48 and are not part of the
project.

Fix: none kept. M3's threshold sets the split of the M2 current between M3
and the bleed, which share a gate-source voltage, and with it each half's
square-law terms. Three attempts (``doc/attempts/diff_iip2_1.rst`` to
``diff_iip2_3.rst``) moved the split between M2 and the bleed and gave M3
2.25 and 4 times its area. Each that meets the row at fast_cold (+41.5,
+45.2 and +49.3 dBm) raises the trimmed code and lifts S11 at slow_hot over
-7 dB, and the largest M3 also runs the trim out at fast_cold. The row is
listed in ``signoff/pending`` with its figure. The root-cause runs and the
attempts ran at fast_cold only.
