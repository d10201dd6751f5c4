Kasplen datasheet
=================

Kasplen is a wideband receive LNA hard macro on IHP SG13G2 for a
cognitive-radio transceiver. It amplifies 0.1 to 5 GHz from a 50-ohm input
into the on-chip mixer with 13 dB of trimmed voltage gain, from 1.2 V, with
no inductor. The input match comes from resistive feedback around a
common-source stage (M1, Rf and a trimmed PMOS load), and an auxiliary path
(M2 with a current-reused PMOS bleed, and the follower M3) cancels the channel
noise of M1 and its load while the signal adds at the output.

A power-down pin turns it off between sensing bursts, and it draws tens of
nA while off at the four sign-off corners, more when hot (section
Power-down). A low-power operating point, set by a lower reference current
on IBIAS, covers 0.1 to 2.5 GHz with the same trimmed 13 dB for 6.3 mW, about
half the power of the full point.

Every figure below is from the extracted core unless it says otherwise. The
run behind the tables, the curves and the model's values is the CI run
(``.ci/run``, which ends in ``signoff run signoff/kasplen.toml``) on a clean
clone of commit e1ee019 with an empty HOME (verdict SIGNOFF OPEN), read from
its ``spec/values.csv``, its bench folders and its model bench logs. It is
the first run with the noise benches' source fix (``doc/design_failures.rst``),
which moved the noise figures and noise terms. The other rows of the
tables below were compared with those of the CI run of commit 4ff0aa1 and
agree to the printed digits.

Block diagram
-------------

::

                 VDD ──┬───────────────┬────────────────────────────────────┐
                       │               │               PDB                  │
                    MPREF ── 44k ── ML0..ML4         Rb 100k             MB0..MB4
                    (diode)  VBP    trimmed load     (rhigh)             bleed, trimmed, with
   IBIAS ◄── MSR ──────┘    ┴1.9p      │                │ G3                │ gate VB, and the
   (100 uA out) gate PDB               X ──── Cc 2p ────┤                   │ switches MW0..MW3
                          ┌── Rf ──────┤   (cap_cmim)   M3 follower         │
                          │  (rsil)    M1               │ drain at VDD      │
   RFIN ──────────────────┴────────────┤ gate           ├───────────────────┤── OUT ── 7 ohm ───► RFOUT
   (DC-coupled, self-biased)   │       │                M2 auxiliary        │
                               ├───────┴── gate of M2 ──┘                   │
                               └── 1.8p ── VB ── 100k ── OUT (low-passed)   │
                 VSS ── sources of M1 and M2, every NMOS bulk

   PD ── inverter ── PDB ── inverter ── PDI     PDB gates MSR, the DREF pull-up and the NANDs, and feeds Rb
   TRIMn and PDB ── NAND ── gate of MWn         PDI gates MW3 and the IBIAS hold

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - RFIN
     - input
     - self-biased, 0.62 to 0.71 V over the corners
     - RF input, DC-coupled; the DC block is off the macro
   * - RFOUT
     - output
     - DC 0.31 to 0.50 V over the corners
     - into the mixer, 250 fF in parallel with 2 kohm to VSS
   * - IBIAS
     - input
     - VDD less the VSG of MPREF and the 4 mV of the power-down switch, 0.29
       to 0.50 V over the corners
     - 100 uA drawn out of the pin by the bias generator, which must stay
       saturated down to 0.29 V, or about 38 uA at the low-power point;
       held at VSS in power-down
   * - TRIM2, TRIM1, TRIM0
     - input
     - CMOS, 0 or VDD, static
     - trim code, TRIM2 most significant
   * - PD
     - input
     - CMOS, 0 or VDD, driven from the macro's own supply
     - power-down at VDD, on at VSS
   * - VDD
     - supply
     - 1.14 to 1.26 V
     -
   * - VSS
     - ground
     - 0 V
     - substrate and every NMOS bulk

The levels are from ``signoff sim signoff/kasplen.toml op`` at each corner on
the extracted core of commit 0de4890, in the clone of its CI run, and the
circuit and drawing are unchanged since. The CI run
does not run ``op``, because no row reads it. At slow_hot the bench's sink
keeps 0.10 V of VDS above its VDSAT. Kasplen has no logic function. The trim
pins are static levels set once after production trim, and PD is a static
enable, so there is no logic bench, no timing and no digital flow. An
undriven PD floats, and near mid-rail the macro is neither on nor off, so PD
must always be driven, like the trim pins.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - -40 to 85 C
   * - Bias current
     - 100 uA sunk from IBIAS by an external generator, or about 38 uA at
       the low-power point (section Low-power operating point)
   * - Trim pins
     - static, set to the code that production trim picks at 27 C and 1.2 V
   * - PD
     - VSS for every row of the specification
   * - Source
     - 50 ohm through an off-macro DC block of 1 nF, and at most 2.2 nF for
       the wake-up time
   * - Load
     - the mixer input, 250 fF in parallel with 2 kohm

The four sign-off corners are tt (27 C, 1.2 V), slow_hot (ss, 85 C, 1.14 V),
slow_cold (ss, -40 C, 1.14 V) and fast_cold (ff, -40 C, 1.26 V), each with
the resistor, capacitor and bipolar corner that goes with it.

Performance
-----------

Minimum, typical (tt) and maximum are over the four corners. The gain rows
hold the code that each bench's own trim search picks at 27 C and 1.2 V for
its process, as production trim would (code 5 at tt and fast_cold, 4 at the
slow corners). Voltage gain is v(RFOUT)/v(RFIN), with RFIN the macro's pin
behind the DC block, driven from the 50-ohm source. "Extracted" means the
drawn core extracted with its wire capacitance, and "model" means the
Verilog-A view fitted to it.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typ
     - Max
     - From
   * - gain, lowest from 0.1 to 5 GHz (dB)
     - at least 10
     - 9.00 (slow_hot)
     - 10.46
     - 11.24
     - extracted; missed at slow_hot and slow_cold, and at the typical
       process at 85 C and 1.14 V, recorded out of reach
   * - gain at 1 GHz after trim, 30 mismatch samples at tt, ss and ff (dB)
     - 12.5 to 13.5
     - 12.82
     - 13.00 to 13.06
     - 13.18
     - extracted
   * - S11, highest from 0.1 to 5 GHz (dB)
     - at most -7
     - -7.90
     - -7.59
     - -7.13
     - extracted
   * - noise figure, highest from 0.1 to 5 GHz (dB)
     - at most 5
     - 3.36
     - 3.73
     - 4.06
     - extracted
   * - noise figure at 2.4 GHz (dB), stretch
     - at most 3.8
     - 2.99
     - 3.27
     - 3.58
     - extracted
   * - input P1dB at 1 GHz (dBm)
     - at least -22
     - -11.55 (slow_hot)
     - -8.05
     - -5.90
     - extracted, a 1 dB fall at every corner
   * - IIP3 at 2.4 GHz (dBm), stretch
     - at least -10
     - 0.64 (fast_cold)
     - 3.86
     - 3.86
     - model
   * - IIP3 at 2.4 GHz (dBm), stretch
     - at least -10
     - 0.83 (fast_cold)
     - 4.20
     - 4.20
     - extracted, two tones 50 MHz apart at -30 dBm
   * - Rollett K, lowest from 10 MHz to 20 GHz
     - above 1
     - 1.45
     - 1.61
     - 1.75
     - extracted
   * - Edwards-Sinsky mu, lowest from 10 MHz to 20 GHz
     - above 1
     - 1.16
     - 1.24
     - 1.35
     - extracted
   * - supply power at code 4 (mW)
     - at most 12
     -
     - 11.76
     -
     - extracted, tt only
   * - tone gain, -40 dBm at 1 GHz (dB)
     - 12.5 to 13.5 at tt, at least 10
     - 12.30
     - 13.04
     - 13.16
     - extracted
   * - start-up settling (us)
     - at most 2
     - 0.74
     - 0.94
     - 1.47 (slow_cold)
     - extracted
   * - model against transistors at 1 GHz (dB)
     - at most 0.5
     - 0.0004
     - 0.0004
     - 0.0011
     - model and extracted
   * - supply current in power-down (uA), project row
     - at most 2
     - 0.0011
     - 0.020
     - 0.033 (slow_hot)
     - extracted, at the trimmed code
   * - wake-up from PD falling (us), project row
     - at most 2
     - 0.78
     - 0.98
     - 1.45 (slow_cold)
     - extracted
   * - recovery from a 0 dBm, 500 ns burst at 1 GHz (us), project row
     - at most 1
     - 0.32
     - 0.35
     - 0.64 (slow_cold)
     - extracted

The project's own rows from the design reviews hold too: the repeated trim
code differs from its first run by 0 dB in all 90 trim runs, the reference
noise factor term at 0.1 GHz is 0.0037 to 0.031 (limit 0.05), the bleed's
term at 5 GHz is 0.18 to 0.23 (limit 0.45), the model's 1 GHz gain at codes
0 and 7 lies within 0.35 dB of the transistors' at every corner (limit
0.5 dB, fast_cold the worst), its IIP3 at 2.4 GHz within 0.33 dB of the
transistors' two-tone (limit 1 dB, tt the worst), and its noise figure at 1
and 5 GHz within 0.019 dB of the transistors' (limit 0.5 dB, slow_hot the
worst; the CI run of commit fe10961).

The P1dB is read from a tone that steps from -35 to -4 dBm in one transient,
in 2 dB steps from -12 dBm, each level that brackets a corner's crossing
held for 350 to 650 ns until the slow bias gates have settled, before its
last 8 ns are read. The gain falls by 1 dB at every corner, with at most
0.16 dB of expansion before it (fast_cold).

The supply power of 11.8 mW is under the 12 mW limit and about twice the
specification's headline of 6 mW. The crossings of the supply, temperature
and process ranges outside the four corners are in ``doc/crossings.rst``.
There the band floor misses at four hot crossings, 9.32 dB at sf, 85 C,
1.14 V the worst (the crossings run of commit 0de4890), and the tone gain
holds at every one. The floor misses at the typical process at 85 C and
1.14 V too, by the same droop at 5 GHz.

Curves
------

Gain, S11 and noise figure at the trimmed code:

.. image:: img/curves.png

Gain at 1 GHz against the available input power, from the stepped tone of the
``p1db`` bench, and the 1 GHz gain of each code at 27 C and 1.2 V, the mean
and spread of the 30 mismatch samples of each process, at 100 uA (solid) and
at the low-power current of 33 uA (dashed):

.. image:: img/level.png

.. image:: img/trim.png

Start-up from the 100 ns ramp of the supply, the trim pins and the reference,
with no input:

.. image:: img/startup.png

``doc/plots.py`` draws these, the power-down plot and the plot of both
operating points below, from the run folder (``make plots``).

Linearity over the band
-----------------------

``make linearity`` sweeps the fitted model of each corner of the last full
run (``models/linearity.py``). The figures below are from one run on the
model folders of the CI run of commit 0de4890, at the full point only. The
model bench of the run above fits the same cards within 0.02 dB of IIP3 at
2.4 GHz at every corner. IIP3 comes from two tones 10 MHz apart at -20 dBm
each, and the input P1dB from single tones from -30 to +10 dBm, as the first
level where the gain has moved by 1 dB either way.

.. image:: img/linearity.png

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 at 0.1, 2.4 and 5 GHz (dBm)
     - Input P1dB at 0.1, 2.4 and 5 GHz (dBm)
   * - tt
     - 1.82, 3.92, 6.09
     - -7.48, -0.68, 6.37 (rises)
   * - slow_hot
     - -0.12, 1.77, 2.55
     - -4.87 (rise), -7.81, -7.16
   * - slow_cold
     - 2.41, 2.98, 3.79
     - -6.93 (rise), 2.66 (rise), -4.83
   * - fast_cold
     - -1.47, 0.75, 3.81
     - -10.83, -6.92, -2.15 (rises)

The IIP3 over the band is the model's own. Its third-order terms were fitted
to transistor two-tones at 1 and 4 GHz and agree with the transistors' two-tone
at 2.4 GHz within 0.33 dB, and a sweep of the core at tt from 0.3 to 4.5 GHz
(probe runs on the extraction of commit 4b06511) rose from 0.9 to 6.7 dBm as
the model's does. The model's P1dB is not a prediction. Its third-order
terms hold only where the products are cubic, and at tt and in the cold they
make the gain rise, while the transistors' gain falls by 1 dB at 1 GHz
between -12 and -4 dBm (the ``p1db`` row above). Use the ``p1db`` figures for
compression.

Power-down
----------

PD at VDD turns the macro off, and every static path
from VDD opens with the bias generator and the mixer attached:

- the NMOS switch MSR between IBIAS and the MPREF diode opens, a pull-up takes
  the diode node and VBP to VDD, so the load is off, and a small NMOS holds
  IBIAS at VSS;
- Rb hangs from PDB, so G3 and the follower M3 fall to VSS;
- MB0's source switch MW3 opens, and the trimmed bleed switches take
  NAND(TRIMn, PDB), so a trim pin at VDD does not hold its segment on;
- RFIN, X and OUT carry no switch. In power-down RFIN drifts down to near
  VSS behind the DC block, and RFOUT rests at VSS through the mixer's
  2 kohm.

PD is buffered twice inside the macro, and the buffered PDI drives the large
MW3 gate from the macro's own rails. From PD to RFOUT in the on state is
-104 dB or less from 0.1 to 5 GHz at tt (an AC run of the ``pd`` deck on the
schematic).

The ``pd`` bench starts on at the trimmed code, raises PD with a 1 ns edge,
reads the supply current into VDD after 10 us in power-down, and lowers PD
again. After 10 us off RFIN still sits near 0.3 V behind the DC block and
goes on falling for milliseconds, so a second run starts at the power-down
operating point, where RFIN is at 0.03 to 0.10 V, and lowers PD after 1 us.
The worse current and the worse wake-up of the two runs are judged. The
wake-up time runs from PD crossing half the supply until RFIN and RFOUT stay
within 10 mV of their final values. The ``recovery`` bench runs a
-40 dBm tone at 1 GHz and adds a 0 dBm burst of 500 ns in phase with it,
and the recovery time runs from the burst's end until the tone's gain stays
within 0.5 dB of its value before the burst. VB, the bleed gate, sets it,
kicked up by about 0.23 V at slow_cold and settling through its 100 kohm
(probes of the ``recovery`` deck on the schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - supply current in power-down (nA)
     - at most 2000
     - 20.1
     - 33.4
     - 1.1
     - 7.4
   * - wake-up from PD falling (us)
     - at most 2
     - 0.98
     - 1.17
     - 1.45
     - 0.78
   * - recovery from the burst (us)
     - at most 1
     - 0.35
     - 0.39
     - 0.64
     - 0.32

These are the four sign-off corners, none of them hot with typical or fast
transistors. The leakage rises steeply when hot: with fast transistors at
85 C the power-down current is of the order of the 2 uA row.

.. image:: img/power_down.png

The wake-up time grows with the off-macro DC block, because RFIN must charge
it back through about 100 ohm. From a settled power-down at slow_cold on the
extracted core (the ``pd`` deck of a ``signoff sim`` run with the block
changed by hand) it is 1.45 us with the benches' 1 nF, 1.77 us with 2.2 nF,
2.22 us with 4.7 nF and 4.01 us with 10 nF, so the block must be 2.2 nF or
less for 2 us. On waking, RFOUT steps to about 1.2 V for 150 to 300 ns while
the bleed gate VB charges from VSS (the plot above), so the mixer should be
enabled after the LNA has woken.

Low-power operating point
-------------------------

Where the radio senses only up to 2.5 GHz (the television white space, the
cellular bands and the 2.4 GHz ISM band), Kasplen runs from a lower
reference current at about half the power, with the same trimmed 13 dB at
1 GHz. Nothing in the macro changes: the bias generator sinks less current
from IBIAS, and the trim pins take the code that production trim found at
that current.

The benches set the point with their reference parameter at 33 uA, stated
once as ``low_iref`` in ``signoff/kasplen.toml``. The bench's sink is a kit
NMOS mirror, and at 33 uA it draws 38.3 uA out of IBIAS at tt, 36.3 at
slow_hot, 35.0 at slow_cold and 40.6 at fast_cold (``signoff sim
signoff/kasplen.toml op --at iref=33u`` at each corner on the extracted core,
whose circuit and drawing are those of commit 4ff0aa1; the ``op`` bench is
not in the CI run). At 100 uA the
same mirror draws 101.9 uA at tt. The generator of the transceiver should
therefore sink about 38 uA at the low-power point. The figures below hold
for the bench's mirror at each corner, whose current moves with the
corner as above; a generator whose current does not move that way was not
simulated.

Production trim runs again at the low-power current: the part's 1 GHz gain
is measured at every code with the generator at the low-power current, and
the routine picks that point's code (see Trimming a part). All 90 mismatch
samples at tt, slow_hot and fast_cold pick code 7, the top of the range, so
at this point the trim corrects nothing, and the gain after trim is set by
process and mismatch. The transceiver keeps two codes, one for each point,
and sets the trim pins with the reference current. The change from one
point to the other while powered was not simulated; the wake-up row below
holds when the macro is woken from power-down at the low-power point.

The rows below are the project's own, at the low-power current, each bench
at the code that its own trim search picks there (code 7 at every corner).
Minimum, typical (tt) and maximum are over the four corners, from the same
CI run as the rest of the datasheet, on the extracted core, except the row
of the view's noise figure, from the CI run of commit fe10961.

.. list-table::
   :header-rows: 1

   * - Row at the low-power current
     - Limit
     - Min
     - Typ
     - Max
   * - supply power at the trimmed code, tt (mW)
     - at most 6.5
     -
     - 6.34
     -
   * - gain at 1 GHz after trim, 30 mismatch samples at tt, ss and ff, 27 C and 1.2 V (dB)
     - 12.5 to 13.5
     - 12.69 (slow_hot)
     - 12.79 to 12.94
     - 13.13
   * - gain, lowest from 0.1 to 2.5 GHz (dB)
     - at least 10
     - 10.88 (slow_hot)
     - 11.59
     - 12.43
   * - S11, highest from 0.1 to 2.5 GHz (dB)
     - at most -7
     - -11.72
     - -11.24
     - -9.90 (slow_hot)
   * - noise figure, highest from 0.1 to 2.5 GHz (dB)
     - at most 5
     - 4.11
     - 4.54
     - 4.69 (fast_cold)
   * - Rollett K, lowest from 10 MHz to 20 GHz
     - above 1
     - 1.13 (fast_cold)
     - 1.24
     - 1.34
   * - Edwards-Sinsky mu, lowest from 10 MHz to 20 GHz
     - above 1
     - 1.06 (fast_cold)
     - 1.12
     - 1.19
   * - wake-up from PD falling (us)
     - at most 2
     - 0.87
     - 1.08
     - 1.60 (slow_cold)
   * - model against transistors at 1 GHz (dB)
     - at most 0.5
     - 0.0002
     - 0.0038
     - 0.0046
   * - model against transistors, noise figure at 1 and 5 GHz (dB)
     - at most 0.5
     - 0.00005
     - 0.0004
     - 0.0009

Every row is met. The trim at the sf and fs crossings ran once outside CI
with 30 samples each (``doc/crossings.rst``): at sf every sample holds
(codes 4 and 5), and at fs the trim runs out at code 7, with every sample
0.4 to 1.3 dB under 12.5 dB (12.11 dB at best, 11.18 dB at worst with bcs
passives). That miss is listed in ``signoff/pending``.

The two points side by side over 0.1 to 2.5 GHz, each at the code that its
benches' trim search picks (the 100 uA figures over the low band are printed
by the same benches of the CI run, and no row of the 100 uA point judges
them):

.. list-table::
   :header-rows: 1

   * - Figure, 100 uA / 33 uA
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - trimmed code
     - 5 / 7
     - 4 / 7
     - 4 / 7
     - 5 / 7
   * - gain at 1 GHz at the corner (dB)
     - 13.04 / 12.87
     - 12.40 / 12.47
     - 12.30 / 12.66
     - 13.16 / 13.51
   * - gain, lowest from 0.1 to 2.5 GHz (dB)
     - 12.35 / 11.59
     - 11.44 / 10.88
     - 11.60 / 11.28
     - 12.67 / 12.43
   * - S11, highest from 0.1 to 2.5 GHz (dB)
     - -13.12 / -11.24
     - -12.92 / -9.90
     - -13.48 / -11.57
     - -11.24 / -11.72
   * - noise figure, highest from 0.1 to 2.5 GHz (dB)
     - 3.73 / 4.39
     - 3.89 / 4.41
     - 3.36 / 3.95
     - 4.00 / 4.55
   * - noise figure at 2.4 GHz (dB)
     - 3.27 / 3.93
     - 3.58 / 4.12
     - 2.99 / 3.55
     - 3.31 / 3.91
   * - Rollett K and mu, lowest from 10 MHz to 20 GHz
     - 1.61, 1.24 / 1.24, 1.12
     - 1.75, 1.35 / 1.34, 1.19
     - 1.59, 1.22 / 1.23, 1.11
     - 1.45, 1.16 / 1.13, 1.06
   * - supply current at the trimmed code (mA)
     - 10.57 / 5.28
     - 8.70 / 4.69
     - 8.35 / 4.32
     - 11.86 / 5.94
   * - supply current in power-down (nA)
     - 20.1 / 20.3
     - 33.4 / 33.6
     - 1.1 / 1.2
     - 7.4 / 7.7
   * - IIP3 at 2.4 GHz of the transistors (dBm)
     - 4.20 / -3.26
     - 1.60 / -1.12
     - 3.10 / -4.61
     - 0.83 / -5.17

At tt the supply power at the trimmed code is 12.69 mW at 100 uA (code 5)
and 6.34 mW at 33 uA (code 7); at mid code 4 it is 11.76 and 5.18 mW
(``power`` bench). The supply currents are the on-currents that the ``pd``
bench reads before power-down, at each corner's supply. The IIP3 of the
transistors is the model bench's two-tone at 2.4 and 2.45 GHz, -30 dBm a
tone; it falls by 6 to 8 dB at the low-power point, and stays above the
specification's stretch target of -10 dBm, which is set for the full point.
The noise figure at 2.4 GHz is 3.93 dB at tt and 4.12 dB at slow_hot, and
the noise terms show why: with less current M2 and the bleed carry more of
it (at tt and 2.4 GHz the M2 term rises from 0.36 to 0.49 and the bleed
term from 0.20 to 0.40).

No low-power row reads the input P1dB, the tone, start-up or recovery
benches. The P1dB bench was run once at 33 uA outside CI, at tt only, on
the drawn core of commit 4ff0aa1 (``signoff sim signoff/kasplen.toml p1db
--corner tt --at iref=33u``): -9.38 dBm at code 7 (small-signal gain
12.86 dB, expansion 0.44 dB), against -8.05 dBm at 100 uA, with the bench's
level holds set for the 100 uA point. The slow_hot run was cut off twice by
machine restarts and has not been rerun. The tone, start-up and recovery
benches were not run at 33 uA.

.. image:: img/low_power.png

Gain, S11 and noise figure at both points, 100 uA solid and 33 uA dashed,
each at the code that the benches' trim search picks; the dotted line is
the low-power band edge at 2.5 GHz. Above 2.5 GHz the low-power gain falls
to 7.5 to 9.8 dB at 5 GHz, so the point is not for the upper band.

The trim table at both currents is in the plot of the Curves section
(``img/trim.png``): at 33 uA the codes give 7.2 to 12.9 dB at tt, against
10.1 to 13.7 dB at 100 uA.

Differential version
--------------------

``kasplen_diff`` holds the released core twice, unchanged, as the P and N
halves of a differential LNA for a double-balanced mixer. The balun is a
board part before RFINP and RFINN with its centre tap at VSS, and each half
sees 50 ohm, half of its 100-ohm differential port. The halves share TRIM2
to TRIM0 and PD, and their IBIAS pins are joined into one port that sinks
200 uA. The ports and the block diagram are in the README. With a balun of
insertion loss L dB, the system noise figure is the macro's plus L dB.

The rows below are from ``signoff run signoff/kasplen_diff.toml`` in the CI
run of commit fb33625, both halves the extracted core, with an ideal,
noiseless balun from one 50-ohm source at 290 K. Every row that the CI run of
commit e1ee019 also ran reads the same figures. The mismatch rows draw 30
samples of both halves; minimum and maximum are over the samples and the
corners that the row names. The P1dB is from ``make diff-p1db`` at the four
corners on commit 7b4ce48, outside CI.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Min
     - Typ
     - Max
   * - differential gain, lowest from 0.1 to 5 GHz (dB)
     - at least 10
     - 9.00 (slow_hot)
     - 10.46
     - 11.24
   * - differential gain at 1 GHz after trim, tt, ss and ff (dB)
     - 12.5 to 13.5
     - 12.82
     - 13.01 to 13.06
     - 13.18
   * - Sdd11, highest from 0.1 to 5 GHz (dB)
     - at most -7
     - -7.90
     - -7.59
     - -7.13
   * - noise figure, 100-ohm differential source (dB)
     - at most 5
     - 3.36
     - 3.73
     - 4.06
   * - input P1dB at 1 GHz, source power before the balun (dBm)
     - at least -19
     - -8.64 (slow_hot)
     - -5.17
     - -2.88 (fast_cold)
   * - input IP2, two tones at 2.0 and 2.1 GHz, tt, ss and ff (dBm)
     - at least +40
     - +38.52 (fast_cold)
     - +41.60 (worst of 30)
     - +62.72
   * - gain error between RFOUTP and RFOUTN, tt, ss and ff (dB)
     - at most 0.3
     - 0.002
     - 0.002 to 0.064
     - 0.086
   * - phase error between RFOUTP and RFOUTN, tt, ss and ff (degrees)
     - at most 2
     - 0.01
     - 0.01 to 0.55
     - 0.59
   * - common-mode to differential over differential gain, tt (dB)
     - at most -30
     - -69.6
     - 
     - -42.9
   * - VDD ripple to differential output, tt (dB)
     - at most -30
     - -57.4
     - 
     - -36.4
   * - Rollett K of Sdd; mu of Sdd and of Scc
     - above 1
     - 1.45; 1.16
     - 1.61; 1.24
     - 1.75; 1.35
   * - tone gain, -40 dBm at 1 GHz before the balun (dB)
     - 12.5 to 13.5 at tt, at least 10
     - 12.30
     - 13.04
     - 13.16
   * - start-up and wake-up (us)
     - at most 2 each
     - 0.72, 0.76
     - 0.93, 0.96
     - 1.47, 1.44 (slow_cold)
   * - supply current in power-down (uA)
     - at most 4
     - 0.002
     - 0.040
     - 0.067 (slow_hot)

Supply power of both macros at each corner, from ``signoff sim`` of the
``power`` bench on the extracted core of commit 40daf32; the CI run of
e1ee019 gives the same figures at tt, where its rows run (mW):

.. list-table::
   :header-rows: 1

   * - Macro and code
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - kasplen, mid code 4
     - 11.76
     - 9.92
     - 9.52
     - 13.86
   * - kasplen, trimmed code (5, 4, 4, 5)
     - 12.69
     - 9.92
     - 9.52
     - 14.94
   * - kasplen_diff, mid code 4
     - 23.53
     - 19.84
     - 19.04
     - 27.71
   * - kasplen_diff, trimmed code (5, 4, 4, 5)
     - 25.37
     - 19.84
     - 19.04
     - 29.88

The differential power row (at most 26 mW) is taken at tt at the trimmed
code. The FOM of the differential macro at tt, by the formula of the
section Figure of merit, is 0.64 at the trimmed code and 0.69 at mid code:
the same amplifier twice, at twice the power.

Without mismatch the even-order products of the two halves cancel at the
differential output, so the macro's IIP2 is set by mismatch between the
halves and by the balun's balance. The row takes two tones at 2.0 and
2.1 GHz, -25 dBm each from the source before the ideal balun, and holds the
worse of the products at 0.1 and 4.1 GHz over 30 samples at tt, slow_hot and
fast_cold. These figures are from the same CI run, on the extracted halves.
The half's own IIP2 is the core's two-tone of the model bench at -30 dBm a
tone at the same corner, without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - worst 0.1 GHz product (dBm)
     - worst 4.1 GHz product (dBm)
     - samples under +40 dBm
     - half's own IIP2, 0.1 and 4.1 GHz (dBm)
   * - tt
     - +41.60 (sample 13)
     - +44.34 (sample 10)
     - 0 of 30
     - +5.95, +7.21
   * - slow_hot
     - +38.88 (sample 10)
     - +39.72 (sample 10)
     - 1 of 30
     - +7.22, +7.76
   * - fast_cold
     - +38.52 (sample 17)
     - +41.61 (sample 17)
     - 2 of 30
     - +3.00, +4.89

The row misses at slow_hot and fast_cold. The cause is the threshold and
length mismatch of the follower M3 between the halves, and every recorded
attempt that met the row at fast_cold lifted S11 at slow_hot over its limit
(``doc/design_failures.rst``, section Differential IIP2 under mismatch, and
``doc/attempts/``). It is listed in ``signoff/pending``. Without mismatch the
bench's floor is +89.5 dBm or more for both products at the three corners.

A real balun adds a product of its own. With an amplitude error e (the
sides driven by 1 + e/2 and 1 - e/2) and a phase error phi, the ratio of the
difference product to the tones at the differential output is e times a
half's ratio at the same drive, and for the sum product \|e + j phi\| times,
so the differential IIP2 is about the half's + 3 dB + 20 log10(1/e). The
table gives the IIP2 at tt without mismatch behind a balun with that
imbalance, from transistor two-tones (``make diff-balun`` at commit
c9829d9, ``doc/balun.csv``), from two instances of the view with the tt
card of the CI run (``models/diff_view.py``), and from the closed form with
the half's own IIP2 at the same drive (+5.88 and +7.20 dBm at
-28 dBm a tone). The phase imbalance is the balun's into 50 ohm at 2.05 GHz.

.. list-table::
   :header-rows: 1

   * - Amplitude (dB), phase (degrees)
     - 0.1 GHz: transistors, view, closed form (dBm)
     - 4.1 GHz: transistors, view, closed form (dBm)
   * - 0, 0
     - +81.2, +88.7, none
     - +78.2, +90.8, none
   * - 0.1, 0
     - +45.1, +47.8, +47.7
     - +48.3, +48.3, +49.0
   * - 0.3, 0
     - +35.6, +38.2, +38.1
     - +38.8, +38.7, +39.4
   * - 1, 0
     - +25.2, +27.7, +27.7
     - +28.4, +28.3, +29.0
   * - 0, 1
     - +49.7, +51.1, none
     - +43.4, +42.0, +45.4
   * - 0, 3
     - +40.3, +41.6, none
     - +33.8, +32.4, +35.8
   * - 0, 10
     - +30.6, +31.9, none
     - +23.0, +21.6, +25.4
   * - 0.3, 3
     - +31.6, +33.7, +38.1
     - +31.7, +30.5, +34.3
   * - 1, 10
     - +21.4, +23.6, +27.7
     - +20.9, +20.0, +23.8

.. image:: img/balun.png
   :alt: Differential IIP2 against the balun's amplitude and phase imbalance at tt

The balanced row reads each bench's own floor. The view follows the closed
form. The transistors read 2.5 to 2.6 dB under it on the 0.1 GHz product
with amplitude imbalance, and the gap does not change with e, so the
dependence is still first order. The likely cause,
not shown, is the halves' own even-order input current, which the unequal
windings also turn into a differential input. With phase imbalance the
halves, which are not 50 ohm, get more than the balun's rating (10 degrees
into 50 ohm is 14.1 degrees and 0.68 dB at RFINP and RFINN), and with the
drive that they measure the closed form meets the transistors' 4.1 GHz
product within 0.1 dB for phase imbalance alone. The full 16 points are in ``doc/balun.csv``.

The balance that a balun needs for +40 dBm follows from the worst sample at
each corner, with the balun's product added in phase to it, each product
with the half's own figure at that corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - amplitude imbalance, 0.1 GHz product (dB)
     - phase imbalance alone, 4.1 GHz product (degrees)
     - with halves that match exactly (dB, degrees)
   * - tt
     - 0.041
     - 0.73
     - 0.244, 1.86
   * - slow_hot
     - none
     - none
     - 0.282, 1.98
   * - fast_cold
     - none
     - none
     - 0.174, 1.42

At slow_hot and fast_cold no balance is enough, because the halves alone
are under +40 dBm. At tt the allowance is a few hundredths of a dB, about a
sixth of what halves that match exactly would allow, and by the transistor
runs above it is 25% tighter still on the 0.1 GHz product. A balun alone
therefore cannot be chosen to meet +40 dBm with this core; the row needs the
halves to match better first.

Layout
------

.. image:: img/layout.png

The core is 161.3 x 93.7 um (15,107 um2), drawn by ``layout/kasplen.py``
from the kit's PCells, with DRC clean and LVS matching in ``signoff run
signoff/kasplen_core.toml``. From the bottom:

- the bleed row, with the source switches and the trimmed segments, and
  MB0's power-down switch MW3 beside MB0;
- the input row, with M1 and M2 interdigitated in three and four segments
  between NMOS dummies, Rf beside them, and M3, the output resistor and the
  bleed gate resistor at its right end;
- the load row, with the load segments around MPREF in one array between
  PMOS dummies;
- the bias resistors, and the three MIM capacitors above.

The trim inverters and switches, the NAND gates of the bleed switches and
the power-down inverters, reference switch, DREF pull-up and IBIAS hold sit
at the left end of the input and load rows. PDI runs to MW3 below the bleed
row, away from VB and OUT.

The substrate and the NWell are tied by tap rings around each row. M1 and M2
share their gate bar, because their ratio sets the cancelling, and the load
segments share one array with MPREF, because their ratio to it sets I1.

``make layout`` also writes the LEF abstract ``build/layout/kasplen.lef``
from the drawing, and ``signoff run signoff/kasplen_core.toml`` checks it
against the layout. It is a CLASS BLOCK macro of 161.26 x 93.68 um. The
GDS cell's lower left corner lies at (-0.5, 0.8) um, so the LEF carries that
ORIGIN. Every pin is inside the outline, reached from above, and Metal1 to
TopMetal1 are under OBS elsewhere, so TopMetal2 is free over the macro.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
     - Layer
   * - RFIN, RFOUT, IBIAS
     - input, output, input
     - analog
     - Metal3
   * - TRIM2, TRIM1, TRIM0, PD
     - input
     - signal
     - Metal3
   * - VDD, VSS
     - inout
     - power, ground
     - Metal1 (the labelled rings)

The RFOUT pin is a 1.0 x 0.4 um stub, and only the labelled Metal1 ring of
each supply is its pin.

Figure of merit
---------------

We give Av x BW / ((F - 1) x P) at tt, with Av the trimmed 1 GHz voltage gain,
BW the band, F the worst noise factor in the band and P the supply power
(at mid code 4 for the full point, as the specification's power row reads
it, and at the trimmed code for the low-power point; at its trimmed code 5
the full point draws 12.69 mW and its FOM is 1.27). The low-power point
halves the power and the band, and its noise figure is 0.7 dB higher, so its
FOM is lower: it is the point for the lower band, not a better amplifier. The
published figures are typed in from Table 4-3 and Table 2-2 of the
dissertation "Design of an Ultra Wideband Low Noise Amplifier for Cognitive
Radio Applications" (section 4.3 and section 2.2). That table gives the peak
S21 with 50-ohm ports and the lowest noise figure in the band, both kinder
than our voltage gain into the mixer and our worst in-band noise figure.

.. list-table::
   :header-rows: 1

   * - Design
     - Gain (dB)
     - Band (GHz)
     - NF (dB)
     - Power (mW)
     - FOM (GHz/mW)
   * - Kasplen, extracted, tt
     - 13.0 (voltage, 1 GHz)
     - 0.1 to 5
     - 3.73 (worst)
     - 11.8
     - 1.37
   * - Kasplen at the low-power point, extracted, tt
     - 12.9 (voltage, 1 GHz)
     - 0.1 to 2.5
     - 4.39 (worst)
     - 6.34
     - 0.95
   * - Chung et al. (2015), noise-cancelling, inverter with feedback resistor
     - 13 (S21 peak)
     - 0.1 to 1.6
     - 2.1 (lowest)
     - 20.8
     - 0.52
   * - Razavi (2010), resistive feedback and termination
     - 20 (S21 peak)
     - 0.05 to 10
     - 2.9 (lowest)
     - 22
     - 4.76

Trimming a part
---------------

Production trim measures the 1 GHz voltage gain of the part at each of the
eight codes at 27 C and 1.2 V, into the mixer load, with the generator at the
reference current of the operating point, and keeps the code whose gain is
nearest 13 dB (a tie goes to the lower code). It measures the same
v(RFOUT)/v(RFIN) as the gain rows (section Performance); a gain taken from
the source's open-circuit voltage reads lower, and the routine would pick
too high a code. Each operating point is trimmed on its own, and the part keeps one
code for each. The routine is
``python3 -m kasplen.trim TABLE --iref-ua N``. Its input is a text file with
one ``iref_ua code gain_db`` line a measurement, which may hold the tables of
both points, and it prints the code to set on TRIM2 to TRIM0 for the point
whose reference current is N uA, with its gain. It refuses a table with a
missing, repeated or non-finite code at that current, a current with no
table, and a line that it cannot read. In the benches the points are 100 and
33 uA (the bench parameter; see Low-power operating point for the current
out of the pin):

.. code-block:: text

   # iref_ua code gain_db
   100 0 10.11
   ...
   100 7 13.72
   33 0 7.19
   ...
   33 7 12.87

``python3 -m kasplen.trim gains.txt --iref-ua 33`` then prints ``code = 7``
and ``gain_db = 12.87``.

Simulating with the Verilog-A view
----------------------------------

``models/kasplen.va`` holds the view that a receiver designer simulates.
It has the ports RFIN, RFOUT, PD, VDD and VSS, and reads like its equations:

- an input resistance and capacitance to the self-bias level, with a white
  noise current into RFIN;
- a white noise voltage in series with the input;
- the third-order terms v - k3 v^3 - k3d w, where w is v^3 through a
  single pole at pole3, because the core's third-order product lags its
  signal more as the frequency rises;
- the second-order terms k2 s + k2d u^2, where s is v^2 through a single
  pole at square_pole and u is v through a single pole at lag_pole,
  because the core's second-order products fall as the tones rise (at tt
  the difference product of tones at 4 GHz is 7 dB under that of tones at
  1 GHz);
- the gain at the fitted code, with two real poles, and a parameter ``code``
  that moves it by the 27 C step of the trim table;
- the output as a source at the DC level of RFOUT, fitted into the mixer
  load, and the supply current drawn from VDD;
- PD above half the supply turns the view off: it passes no signal, its
  output and input rest at VSS (the input through 1 Gohm, which only keeps
  the node defined), and it draws the power-down current that the model
  bench measures on the transistors. The switch is instantaneous, so the
  view does not show the wake-up time.

``make model`` compiles it with OpenVAF into ``build/models/kasplen.osdi``.
The model bench writes the fitted card of each corner to its run folder as
``model_parameters.inc``. In ngspice:

.. code-block:: spice

   .include model_parameters.inc
   nkasplen rfin rfout pd vdd 0 kasplen_fit
   .control
   pre_osdi build/models/kasplen.osdi
   .endc

The fitted values of the same run, which came before the second-order terms (their values are
given further down):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - fitted code
     - 5
     - 4
     - 4
     - 5
   * - gain at the fitted code (dB)
     - 13.18
     - 12.61
     - 12.45
     - 13.25
   * - poles (GHz)
     - 5.56, 30.1
     - 4.57, 25.0
     - 5.50, 27.0
     - 6.75, 34.4
   * - worst fit error, 0.1 to 5 GHz (dB)
     - 0.022
     - 0.024
     - 0.023
     - 0.020
   * - input R (ohm) and C (fF)
     - 39.5, 705
     - 50.3, 638
     - 39.7, 668
     - 32.1, 787
   * - noise voltage (nV/sqrt(Hz)) and current (pA/sqrt(Hz))
     - 0.34, 10.9
     - 0.50, 0
     - 0.34, 8.7
     - 0.16, 17.3
   * - k3 and k3d (1/V2)
     - 4.0, -15.6
     - 9.2, -24.6
     - 8.5, -18.7
     - -0.1, -32.1
   * - pole3 (GHz)
     - 1.72
     - 0.10
     - 1.53
     - 1.92
   * - supply current on (mA) and in power-down (nA)
     - 10.57, 20.1
     - 8.70, 33.4
     - 8.35, 1.1
     - 11.86, 7.4

At the low-power point (the model bench of the same run with the reference
at 33 uA, each corner at code 7):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - fitted code
     - 7
     - 7
     - 7
     - 7
   * - gain at the fitted code (dB)
     - 13.16
     - 12.85
     - 12.98
     - 13.74
   * - poles (GHz)
     - 3.85, 24.8
     - 3.35, 21.5
     - 3.67, 24.1
     - 4.25, 30.3
   * - worst fit error, 0.1 to 5 GHz (dB)
     - 0.047
     - 0.044
     - 0.034
     - 0.039
   * - input R (ohm) and C (fF)
     - 55.1, 671
     - 64.8, 601
     - 53.8, 655
     - 45.9, 777
   * - noise voltage (nV/sqrt(Hz)) and current (pA/sqrt(Hz))
     - 0.36, 16.8
     - 0.57, 8.7
     - 0.33, 15.7
     - 0.09, 21.6
   * - k3 and k3d (1/V2)
     - -2.9, -82.2
     - -0.3, -49.9
     - -4.0, -123.6
     - -7.1, -144.7
   * - pole3 (GHz)
     - 1.18
     - 1.15
     - 1.14
     - 1.21
   * - supply current on (mA) and in power-down (nA)
     - 5.28, 20.3
     - 4.69, 33.5
     - 4.32, 1.2
     - 5.94, 7.7

The low-power card is a second fit, not the full card at another current:
use the card of the point that the reference current sets (the
``model_parameters.inc`` of the run folder ``model/CORNER_iref_33u``). Its 1 GHz gain
lies within 0.005 dB of the core's (``lp_model_gain``) and its codes 0 and 7
within 0.42 dB, but its IIP3 at 2.4 GHz lies 1.1 to 1.7 dB under the
transistors' two-tone (-4.56 against -3.26 dBm at tt, -6.31 against
-5.17 dBm at fast_cold), more than the 1 dB that the project's row holds at
the full point; no row judges it at the low-power point. A receiver
simulated with the low-power card sees more third-order distortion than
the core makes.

The gain and poles are a least-squares fit of the core's response over
0.1 to 5 GHz with 1 GHz left out, and the model is compared with the core at
1 GHz. The third-order terms are fitted to the complex products of two-tone
runs at 1 and 4 GHz (tones 50 MHz apart at -30 dBm each). At slow_hot the
product hardly turns with frequency, and the fit puts pole3 at the lowest
value it searches, 0.1 GHz, and the noise fit puts the noise current at
zero, its lower bound. In power-down the view's gain is -192 dB or less at
1 GHz at either point, and its supply current equals the transistors' (the model bench stops
if either fails).

The model bench runs the same noise sweep on the compiled view as on the
core, with the 50-ohm source at 290 K. The view's noise figure lies within
0.019 dB of the core's at 1 and 5 GHz at either point (rows ``model_noise``
and ``lp_model_noise``, limit 0.5 dB), slow_hot the worst, where the fit
puts the noise current at zero; elsewhere within 0.001 dB (the CI run of
commit fe10961). In power-down its noise
sources are off: its noise voltage at RFIN is 4.1e-13 or less of the source
resistor's (the bench stops at 1e-3).

The second-order terms are fitted to the complex difference and sum products
of the same two runs (at 50 MHz, and at 2.05 and 8.05 GHz), each referred to
the fitted gain and poles at its own frequency and weighted by its own size.
The view is then judged against a transistor two-tone at 2.0 and 2.1 GHz that
the fit never sees, at -30 dBm a tone, read over the last 10 ns of 15 ns as
the IIP2 bench reads it. Its tones rise over 5 ns, so that the start-up
transient of the DC block stays out of the difference product. The row
``model_iip2`` holds the IIP2 of the worse product within 1 dB of the
transistors'. The values below come from the CI run of commit fb33625:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - k2 and k2d (1/V)
     - 2.27, -4.40
     - 3.47, -5.25
     - 2.87, -5.61
     - 0.61, -3.88
   * - square_pole and lag_pole (GHz)
     - 12.5, 6.48
     - 9.44, 6.61
     - 11.8, 6.33
     - 100, 5.36
   * - IIP2 of the transistors at 0.1 and 4.1 GHz (dBm)
     - +5.95, +7.21
     - +7.22, +7.76
     - +3.78, +5.07
     - +3.00, +4.89
   * - IIP2 of the view at 0.1 and 4.1 GHz (dBm)
     - +5.91, +6.44
     - +6.96, +7.03
     - +3.73, +4.30
     - +3.09, +3.97
   * - worse product, view against transistors (dB)
     - 0.04
     - 0.27
     - 0.04
     - 0.09

The fit sees sum products only at 2.05 and 8.05 GHz, and the view's sum
product at 4.1 GHz lies 0.74 to 0.93 dB over the transistors' at every
corner, so its IIP2 there reads low by as much. At fast_cold the fit puts square_pole at
the top of its search, 100 GHz, so that term is flat in frequency. At the
low-power point (the same runs at 33 uA) the worse product agrees within
0.68 dB, but the sum product reads 1.00 to 1.73 dB low; no row judges the
low-power point. The second-order terms move the view's IIP3 at 2.4 GHz by
0.022 dB or less, and its gain in power-down by up to 1.6 dB (to -192.8 dB at
slow_cold at the low-power point), because the view is off with its input at
VSS, away from the level that the terms were fitted at.

The view is valid into the mixer load that it was fitted with, because its
output is a source. Its input R and C are a least-squares fit of the input
admittance over the band, so its S11 follows the core's only roughly (about
-6.9 dB at 5 GHz at tt, against -7.59 dB on the core). Its noise sources are
white and uncorrelated, fitted to the noise figure at 1 and 5 GHz.

The differential macro is simulated as two instances of the view, each
behind one side of the balun with its own 1 nF DC block and mixer load. The
benches use an ideal balun of coupled inductors with k = 1 from one 50-ohm
source, with the centre tap at VSS:

.. code-block:: spice

   .include model_parameters.inc
   rs src pri 50
   lpri pri 0 10u
   lsecp secp 0 5u
   lsecn 0 secn 5u
   kpri_p lpri lsecp 1
   kpri_n lpri lsecn 1
   ksec lsecp lsecn 1
   cblkp secp rfinp 1n
   cblkn secn rfinn 1n
   nkasplenp rfinp rfoutp pd vdd 0 kasplen_fit
   nkasplenn rfinn rfoutn pd vdd 0 kasplen_fit
   cmixp rfoutp 0 250f
   rmixp rfoutp 0 2k
   cmixn rfoutn 0 250f
   rmixn rfoutn 0 2k
   .control
   pre_osdi build/models/kasplen.osdi
   .endc

Both halves carry the same card, so behind a balanced balun their
second-order products cancel, and the differential IIP2 is set by the
balun's imbalance. ``models/diff_view.py`` places the two views behind the
imbalanced balun of the differential IIP2 bench, with the amplitude
imbalance in dB (RFINP larger) and the phase imbalance in degrees at
2.05 GHz (RFINP lagging), and runs that bench's two-tone at 2.0 and 2.1 GHz,
-25 dBm a tone before the balun. Its function ``differential_iip2`` returns
the IIP2 of both products, and from the command line it prints them for
each pair of imbalances:

.. code-block:: text

   python3 models/diff_view.py build/signoff/kasplen/spec/model/tt/model_parameters.inc \
       --imbalance-db 0.5 1 --imbalance-deg 0 5

With the tt card of the runs above, an amplitude imbalance of 0.5 dB gives
+33.7 dBm for the difference product and +34.3 dBm for the sum product.
That is the half's own IIP2 + 3 dB + 20 log10(1/e), with e = 0.058 the
amplitude error of 0.5 dB, within 0.1 dB.

Open items
----------

``signoff/pending`` holds seven items, three of the single-ended macro and
four of the differential one. The gain at 5 GHz misses its 10 dB floor at
slow_hot (9.00 dB) and slow_cold (9.66 dB), at the typical process at 85 C
and 1.14 V, and at four hot crossings. MB0's power-down switch took 0.07 dB
off it (9.07 dB at slow_hot before). Three attempts are recorded in ``doc/attempts/``, and the locked
row names them as out of reach, so the row stays printed as unmet with its
best figure and may stand at a release. The analysis is in
``doc/design_failures.rst``. At the low-power point the trim runs out at
the fs crossing, 11.18 to 12.11 dB after trim against 12.5 dB, from the
crossings run outside CI (``doc/crossings.rst``); closing it needs more trim
range at that point or a reference current set for each part.

The differential macro carries the core's band floor (9.00 dB at slow_hot
and 9.66 dB at slow_cold, and the miss at the typical process when hot).
Its IIP2 misses +40 dBm at slow_hot (+38.88 dBm) and fast_cold (+38.52 dBm) after three recorded attempts, because of M3's
mismatch between the halves (section Differential version). Its P1dB is met
at the four corners but runs outside CI (``make diff-p1db``), since its
deck takes 8 to 12 minutes a corner. Its top level is not drawn yet. The
half's IIP2 of +5.97 dBm at tt misses the +20 dBm of its stretch row
``iip2_core``, which signoff prints as a note.

The CI run of commit fb33625, on a clean clone beside the locked limits
with an empty HOME, ended with ``SIGNOFF PASS kasplen_core``, with
``SIGNOFF OPEN kasplen (not signed off): 2 passed; open: spec``, 29 of 30
rows met, all three planted faults caught and the note that gain_band is
unmet and recorded as out of reach, and with ``SIGNOFF OPEN kasplen_diff
(not signed off): 2 passed; open: spec``, 16 of 19 rows met and its planted
fault caught. It took 28.9 minutes on 8 cores. The release checks of the
same commit are in the README.
