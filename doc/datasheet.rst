Kasplen datasheet
=================

Kasplen is a wideband receive LNA hard macro on IHP SG13G2 for a
cognitive-radio transceiver. It amplifies 0.1 to 5 GHz from a 50-ohm input
into the on-chip mixer with 13 dB of trimmed voltage gain, from 1.2 V, with
no inductor. The input match comes from resistive feedback around a
common-source stage (M1, Rf and a trimmed PMOS load), and an auxiliary path
(M2 with a current-reused PMOS bleed, and the follower M3) cancels the channel
noise of M1 and its load while the signal adds at the output.

Every figure below is from the extracted core unless it says otherwise. The
run behind the table and the curves is the ``signoff run
signoff/kasplen.toml`` of ``.ci/run`` on commit 6401096 (verdict SIGNOFF
OPEN), read from its ``spec/values.csv``, its bench folders and its model
bench logs. The same run on commit 16306fb, with the circuit and layout
unchanged, wrote the same row values in its ``spec/values.csv``, and its
bench folders and logs were not compared.

Block diagram
-------------

::

                 VDD ──┬───────────────┬────────────────┬───────────────────┐
                       │               │                │                   │
                    MPREF ── 44k ── ML0..ML4         Rb 100k             MB0..MB4
                    (diode)  VBP    trimmed load     (rhigh)             bleed, trimmed
   IBIAS ◄─────────────┘    ┴1.9p      │                │ G3                │ gate VB
   (100 uA out)                        X ──── Cc 2p ────┤                   │
                          ┌── Rf ──────┤   (cap_cmim)   M3 follower         │
                          │  (rsil)    M1               │ drain at VDD      │
   RFIN ──────────────────┴────────────┤ gate           ├───────────────────┤── OUT ── 7 ohm ───► RFOUT
   (DC-coupled, self-biased)   │       │                M2 auxiliary        │
                               ├───────┴── gate of M2 ──┘                   │
                               └── 1.8p ── VB ── 100k ── OUT (low-passed)   │
                 VSS ── sources of M1 and M2, every NMOS bulk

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
     - VDD less the VSG of MPREF, 0.30 to 0.50 V over the corners
     - 100 uA drawn out of the pin by the bias generator, which must stay
       saturated down to 0.29 V
   * - TRIM2, TRIM1, TRIM0
     - input
     - CMOS, 0 or VDD, static
     - trim code, TRIM2 most significant
   * - VDD
     - supply
     - 1.14 to 1.26 V
     -
   * - VSS
     - ground
     - 0 V
     - substrate and every NMOS bulk

The levels are from ``signoff sim signoff/kasplen.toml op`` at each corner on
the extracted core of the same commit. Kasplen has no logic function. The trim pins are static levels set once after
production trim, so there is no logic bench, no timing and no digital flow.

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
     - 100 uA sunk from IBIAS by an external generator
   * - Trim pins
     - static, set to the code that production trim picks at 27 C and 1.2 V
   * - Source
     - 50 ohm through an off-macro DC block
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
slow corners). "Extracted" means the drawn core extracted with its wire
capacitance, and "model" means the Verilog-A view fitted to it.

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
     - 9.07 (slow_hot)
     - 10.53
     - 11.31
     - extracted; missed at slow_hot and slow_cold
   * - gain at 1 GHz after trim, 30 mismatch samples at tt, ss and ff (dB)
     - 12.5 to 13.5
     - 12.84
     - 13.05 to 13.16
     - 13.16
     - extracted
   * - S11, highest from 0.1 to 5 GHz (dB)
     - at most -7
     - -7.88
     - -7.57
     - -7.11
     - extracted
   * - noise figure, highest from 0.1 to 5 GHz (dB)
     - at most 5
     - 3.56
     - 3.92
     - 4.20
     - extracted
   * - noise figure at 2.4 GHz (dB), stretch
     - at most 3.8
     - 3.18
     - 3.45
     - 3.74
     - extracted
   * - input P1dB at 1 GHz (dBm)
     - at least -22
     - -10 or more
     - -10 or more
     - -10 or more
     - extracted, the sweep's top level
   * - IIP3 at 2.4 GHz (dBm), stretch
     - at least -10
     - 0.33 (fast_cold)
     - 8.69
     - 8.69
     - model
   * - Rollett K, lowest from 10 MHz to 20 GHz
     - above 1
     - 1.44
     - 1.59
     - 1.73
     - extracted
   * - Edwards-Sinsky mu, lowest from 10 MHz to 20 GHz
     - above 1
     - 1.15
     - 1.24
     - 1.34
     - extracted
   * - supply power at code 4 (mW)
     - at most 12
     -
     - 11.79
     -
     - extracted, tt only
   * - tone gain, -40 dBm at 1 GHz (dB)
     - 12.5 to 13.5 at tt, at least 10
     - 12.39
     - 13.10
     - 13.23
     - extracted
   * - start-up settling (us)
     - at most 2
     - 0.72
     - 0.93
     - 1.44 (slow_cold)
     - extracted
   * - model against transistors at 1 GHz (dB)
     - at most 0.5
     - 0.00001
     - 0.00003
     - 0.00003
     - model and extracted

The project's own rows from the design reviews hold too: the repeated trim
code differs from its first run by 0 dB in all 90 trim runs, the reference
noise factor term at 0.1 GHz is 0.0033 to 0.029 (limit 0.05), and the bleed's
term at 5 GHz is 0.18 to 0.22 (limit 0.45).

The supply power of 11.8 mW is under the 12 mW limit and about twice the
specification's headline of 6 mW. The crossings of the supply, temperature
and process ranges outside the four corners are in ``doc/crossings.rst``.
There the band floor misses at four hot crossings, 9.41 dB at sf, 85 C,
1.14 V the worst, and the tone gain holds at every one.

Curves
------

Gain, S11 and noise figure at the trimmed code:

.. image:: img/curves.png

Gain at 1 GHz against the available input power, from the tone files of the
``p1db`` bench, and the 1 GHz gain of each code at 27 C and 1.2 V, the mean
and spread of the 30 mismatch samples of each process:

.. image:: img/level.png

.. image:: img/trim.png

Start-up from the 100 ns ramp of the supply, the trim pins and the reference,
with no input:

.. image:: img/startup.png

``doc/plots.py`` draws these from the run folder (``make plots``).

Linearity over the band
-----------------------

``make linearity`` sweeps the fitted model of each corner of the same run
(``models/linearity.py``). IIP3 comes from two tones 10 MHz apart at -20 dBm
each, and the input P1dB from single tones from -30 to +10 dBm, as the first
level where the gain has moved by 1 dB either way.

.. image:: img/linearity.png

.. list-table::
   :header-rows: 1

   * - Corner
     - IIP3 at 0.1, 2.4 and 5 GHz (dBm)
     - Input P1dB at 0.1, 2.4 and 5 GHz (dBm)
   * - tt
     - 8.66, 8.75, 9.46
     - -0.81, -0.55, 0.20
   * - slow_hot
     - 1.48, 1.91, 2.69
     - -7.93, -7.73, -7.03
   * - slow_cold
     - 1.69, 1.79, 2.45
     - -7.69, -7.50, -6.86
   * - fast_cold
     - 0.14, 0.31, 1.02
     - -9.23, -9.00, -8.25

The model holds one cubic term fitted between -25 and -10 dBm, so its P1dB is
an extrapolation past the fit. The transistor ``p1db`` bench, which stops at
-10 dBm, saw less than 1 dB of gain change at every corner. At tt and in the
cold the cubic term is negative, so the gain expands before it compresses,
and the model's P1dB at tt is a 1 dB rise.

Layout
------

.. image:: img/layout.png

The core is 161.3 x 92.4 um (14,905 um2), drawn by ``layout/kasplen.py``
from the kit's PCells, with DRC clean and LVS matching in ``signoff run
signoff/kasplen_core.toml``. From the bottom:

- the bleed row, with the source switches and the trimmed segments;
- the input row, with M1 and M2 interdigitated in three and four segments
  between NMOS dummies, Rf beside them, and M3, the output resistor and the
  bleed gate resistor at its right end;
- the load row, with the load segments around MPREF in one array between
  PMOS dummies, and the trim inverters and switches at its left;
- the bias resistors, and the three MIM capacitors above.

The substrate and the NWell are tied by tap rings around each row. M1 and M2
share their gate bar, because their ratio sets the cancelling, and the load
segments share one array with MPREF, because their ratio to it sets I1.

Figure of merit
---------------

We give Av x BW / ((F - 1) x P) at tt, with Av the trimmed 1 GHz voltage gain,
BW the band, F the worst noise factor in the band and P the supply power. The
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
     - 13.1 (voltage, 1 GHz)
     - 0.1 to 5
     - 3.92 (worst)
     - 11.8
     - 1.28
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
eight codes at 27 C and 1.2 V, into the mixer load, and keeps the code whose
gain is nearest 13 dB (a tie goes to the lower code). The routine is
``python3 -m kasplen.trim TABLE``. Its input is a text file with one
``code gain_db`` pair a line for all eight codes, and it prints the code to
set on TRIM2 to TRIM0. It refuses a table with a missing, repeated or
non-finite code.

Simulating with the Verilog-A view
----------------------------------

``models/kasplen.va`` holds the view that a receiver designer simulates.
It has the ports RFIN, RFOUT, VDD and VSS, and reads like its equations:

- an input resistance and capacitance to the self-bias level, with a white
  noise current into RFIN;
- a white noise voltage in series with the input;
- the third-order terms v - k3 v^3 - k3d w, where w is v^3 through a
  single pole at pole3, because the core's third-order product lags its
  signal more as the frequency rises;
- the gain at the fitted code, with two real poles, and a parameter ``code``
  that moves it by the 27 C step of the trim table;
- the output as a source at the DC level of RFOUT, fitted into the mixer
  load, and the supply current drawn from VDD.

``make model`` compiles it with OpenVAF into ``build/models/kasplen.osdi``.
The model bench writes the fitted card of each corner to its run folder as
``model_parameters.inc``. In ngspice:

.. code-block:: spice

   .include model_parameters.inc
   nkasplen rfin rfout vdd 0 kasplen_fit
   .control
   pre_osdi build/models/kasplen.osdi
   .endc

The fitted values of the same run:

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
     - 13.25
     - 12.68
     - 12.54
     - 13.33
   * - poles (GHz)
     - 5.55, 30.5
     - 4.56, 25.3
     - 5.48, 27.4
     - 6.73, 34.8
   * - worst fit error, 0.1 to 5 GHz (dB)
     - 0.023
     - 0.025
     - 0.024
     - 0.021
   * - input R (ohm) and C (fF)
     - 39.5, 709
     - 50.3, 642
     - 39.7, 672
     - 32.1, 791
   * - noise voltage (nV/sqrt(Hz)) and current (pA/sqrt(Hz))
     - 0.33, 12.7
     - 0.50, 3.4
     - 0.33, 10.8
     - 0.15, 18.4
   * - k3 (1/V2)
     - -2.5
     - 9.0
     - -12.1
     - -22.0

The view is valid into the mixer load that it was fitted with, because its
output is a source. Its input R and C are a least-squares fit of the input
admittance over the band, so its S11 follows the core's only roughly (about
-6.9 dB at 5 GHz at tt, against -7.57 dB on the core). Its noise sources are
white and uncorrelated, fitted to the noise figure at 1 and 5 GHz.

Open items
----------

``signoff/pending`` holds one item:

- The gain at 5 GHz misses its 10 dB floor at slow_hot (9.07 dB) and
  slow_cold (9.74 dB), and at four hot crossings. The drawn metal costs about
  1 dB at slow_hot, most of it inside the devices, and closing the row needs a
  change to the circuit (``doc/design_failures.rst``).

The release checks were run once, outside CI, on commit 6401096:

- ``signoff run signoff/kasplen_core.toml --release`` ended with
  ``SIGNOFF PASS kasplen_core: 5 passed; not applicable: lock, lef, rebuilt,
  goals``.
- ``signoff run signoff/kasplen.toml --release`` ended with ``SIGNOFF FAIL
  kasplen (not signed off): 1 passed; failed: spec; not applicable: lock,
  logic, liberty, arcs, reference, rebuilt, goals``. At a release nothing may
  be open, and the one failed item is the band floor above (14 of 15 rows
  met).

In both runs the lock reads N/A because the clean clone that ran them has no
shared lock beside it. The lock is compared in the project's own checkout.
