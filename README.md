# Kasplen

Kasplen is a wideband receive LNA hard macro for a cognitive-radio
transceiver on IHP SG13G2. It amplifies 0.1 to 5 GHz from a 50-ohm input
into the on-chip mixer (250 fF in parallel with 2 kohm) with 13 dB of trimmed
voltage gain, from 1.2 V, with no inductor. The input match and the noise
cancelling come from resistive feedback around a common-source stage.

```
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
```

M1 with its PMOS load and the rsil feedback resistor Rf sets a 50-ohm input
and self-biases at about 0.63 V at tt. The channel noise of M1 and its load appears
in phase at RFIN and at X, while the signal is inverted at X. M2 senses RFIN
and the source follower M3 senses X through Cc, and both drive the output, so
with (gm2 + gm_bleed) / gm3 near 1 + Rf / Rs the noise of M1 and its load
cancels while the signal adds.

The PMOS bleed carries most of the M2 current, so that M3 can run at low
current and the cancelling ratio holds. Its gate is biased from the output
through 100 kohm, so at DC it shares the gate-source voltage of M3 and the two
split the M2 current in a ratio that holds over process and temperature. At RF
its gate is driven from RFIN through a MIM capacitor, so its transconductance
adds to that of M2 without current of its own. The trim bits switch load
segments (I1 = (8 + code) units) and bleed segments together, so the M2
current that the code adds goes to the bleed, M3 keeps its current and the
gain rises with the code. A 7-ohm series resistor at RFOUT keeps Rollett K and
mu above 1 up to 20 GHz at the four corners, so the macro is unconditionally
stable there.

PD at VDD turns the macro off. The inverters from PD give PDB and PDI, on
the macro's own rails. An NMOS switch (MSR) outside the MPREF diode opens
the reference, a pull-up takes the diode node DREF and with it VBP and the
load to VDD, and a small NMOS holds IBIAS at VSS. Rb hangs from PDB, so G3
and M3 fall to VSS with it. MB0 gets a source switch (MW3) on PDI, and the
trimmed bleed switches take NAND(TRIMn, PDB), so a trim pin at VDD no longer
holds its segment on. No switch sits on RFIN, X or OUT, so the signal nodes
see no more capacitance than before.

## Ports

| port | direction | level | function |
| --- | --- | --- | --- |
| RFIN | input | self-biased, 0.62 to 0.71 V over the corners | RF input, DC-coupled; the DC block is off the macro, 1 nF in the benches and at most 2.2 nF for the wake-up time |
| RFOUT | output | DC 0.31 to 0.50 V over the corners | into the mixer, 250 fF in parallel with 2 kohm to VSS |
| IBIAS | input | VDD less the VSG of MPREF and the 4 mV of the power-down switch, 0.29 to 0.50 V over the corners | 100 uA drawn out of the pin by the bias generator, which must stay saturated down to 0.29 V, or about 38 uA at the low-power point; held at VSS in power-down |
| TRIM2, TRIM1, TRIM0 | input | CMOS, 0 or VDD | trim code, TRIM2 most significant; a pin at VDD adds its segment |
| PD | input | CMOS, 0 or VDD, driven from the macro's own supply | power-down at VDD; the macro is on at VSS |
| VDD | supply | 1.14 to 1.26 V | |
| VSS | ground | 0 V | substrate and every NMOS bulk |

The levels are from `signoff sim signoff/kasplen.toml op` at each corner on
the extracted core of commit 0de4890, at code 4, whose circuit and drawing
are unchanged since. An undriven PD floats, and
near mid-rail the macro is neither on nor off, so PD must always be driven.

## Results

Every figure is from the extracted core: the drawn layout, extracted by
signoff with Magic with wire capacitance and every finger as its own device.
They come from the CI run (`.ci/run`, with an empty HOME) on a clean clone of
commit e1ee019 (verdict SIGNOFF OPEN), taken from its `spec/table.md` and
`spec/values.csv`. The CI run of commit fb33625 reads the same figures,
except the two rows of the view's IIP3, which its new second-order terms
moved by 0.03 dB or less, and the new row of the view's IIP2, which are
given from that run. The rows of the view's noise figure, at both operating
points, are given from the CI run of commit fe10961. The model rows come
from the Verilog-A view that the `model` bench fits to the extracted core at each corner. The trimmed code is
found by each bench at 27 C and 1.2 V, so the corner columns hold the gain at
the code that production trim would pick (code 5 at tt and fast_cold, 4 at
the slow corners). Every row of the specification is taken with PD at VSS.
Voltage gain is v(RFOUT)/v(RFIN), with RFIN the macro's pin behind the DC
block, driven from the 50-ohm source.

| row | limit | tt | slow_hot | slow_cold | fast_cold | status |
| --- | --- | --- | --- | --- | --- | --- |
| gain, lowest from 0.1 to 5 GHz (dB) | at least 10 | 10.46 | 9.00 | 9.66 | 11.24 | missed at the slow corners, and at the typical process at 85 C and 1.14 V, recorded out of reach |
| gain at 1 GHz after trim, 30 mismatch samples (dB) | 12.5 to 13.5 | 13.00 to 13.06 | 12.82 to 13.18 | | 12.97 to 13.05 | met |
| S11, highest from 0.1 to 5 GHz (dB) | at most -7 | -7.59 | -7.13 | -7.90 | -7.35 | met |
| noise figure, highest from 0.1 to 5 GHz (dB) | at most 5 | 3.73 | 4.06 | 3.36 | 4.00 | met |
| input P1dB at 1 GHz (dBm) | at least -22 | -8.05 | -11.55 | -8.47 | -5.90 | met |
| Rollett K, lowest from 10 MHz to 20 GHz | above 1 | 1.61 | 1.75 | 1.59 | 1.45 | met |
| Edwards-Sinsky mu, lowest from 10 MHz to 20 GHz | above 1 | 1.24 | 1.35 | 1.22 | 1.16 | met |
| supply power at code 4 (mW) | at most 12 | 11.76 | | | | met |
| tone gain, -40 dBm at 1 GHz (dB) | 12.5 to 13.5 at tt, at least 10 | 13.04 | 12.40 | 12.30 | 13.16 | met |
| start-up settling (us) | at most 2 | 0.94 | 1.16 | 1.47 | 0.74 | met |
| noise figure at 2.4 GHz (dB), stretch | at most 3.8 | 3.27 | 3.58 | 2.99 | 3.31 | met |
| IIP3 at 2.4 GHz from the model (dBm), stretch | at least -10 | 3.86 | 1.84 | 2.99 | 0.62 | met |
| model against transistors at 1 GHz (dB) | at most 0.5 | 0.0004 | 0.0009 | 0.0008 | 0.0011 | met |
| supply current in power-down (uA) | at most 2 | 0.020 | 0.033 | 0.0011 | 0.0074 | met (project row) |
| wake-up from PD falling (us) | at most 2 | 0.98 | 1.17 | 1.45 | 0.78 | met (project row) |
| recovery from a 0 dBm, 500 ns burst at 1 GHz (us) | at most 1 | 0.35 | 0.39 | 0.64 | 0.32 | met (project row) |
| IIP3 at 2.4 GHz of the transistors (dBm), stretch | at least -10 | 4.20 | 1.60 | 3.10 | 0.83 | met (project row) |
| model against transistors at 1 GHz, codes 0 and 7 (dB) | at most 0.5 | 0.0004 | 0.20 | 0.23 | 0.35 | met (project row) |
| model against transistors, IIP3 at 2.4 GHz (dB) | at most 1 | 0.33 | 0.24 | 0.11 | 0.22 | met (project row) |
| model against transistors, IIP2 at 2.0 and 2.1 GHz, worse product (dB) | at most 1 | 0.04 | 0.27 | 0.04 | 0.09 | met (project row) |
| model against transistors, noise figure at 1 and 5 GHz, worse point (dB) | at most 0.5 | 0.0004 | 0.019 | 0.0004 | 0.0001 | met (project row) |
| repeated code against its first run, 90 trim runs (dB) | at most 0.001 | 0 | 0 | | 0 | met (project row) |
| reference noise factor term at 0.1 GHz | at most 0.05 | 0.0040 | 0.0055 | 0.0037 | 0.031 | met (project row) |
| bleed noise factor term at 5 GHz | at most 0.45 | 0.22 | 0.23 | 0.18 | 0.22 | met (project row) |

The band floor at 5 GHz misses at slow_hot and slow_cold, at the typical
process at 85 C and 1.14 V, and at four hot crossings of the supply and
process ranges (9.32 dB at sf, 85 C, 1.14 V the worst, `doc/crossings.rst`).
Three sizing, drawing and shape attempts are recorded in `doc/attempts/`,
and the locked row names them as out of reach, so it stays printed as unmet with its best figure and listed in
`signoff/pending`. MB0's power-down switch took 0.07 dB off it, from 9.07 to
9.00 dB at slow_hot. `doc/design_failures.rst` holds the analysis. The
supply power of 11.8 mW at tt is under the 12 mW limit, but above the
specification's headline of about 6 mW. The plan's budget had already put
the 5 GHz rows out of reach at 6 mW.

In power-down the macro draws 1 to 33 nA at the four sign-off corners. The
leakage rises steeply when hot: with fast transistors at 85 C it is of the
order of the project's 2 uA row. The macro wakes within 1.45 us from a
settled power-down and recovers from a 0 dBm burst within 0.64 us at every
corner. The wake-up time holds for a DC block of 2.2 nF or less on RFIN,
and RFOUT steps to about 1.2 V for up to 300 ns as the macro wakes, so the
mixer should be enabled after it (`doc/datasheet.rst`, section Power-down).

![Gain, S11 and noise figure at the four corners](doc/img/curves.png)

The P1dB is measured by a tone that steps from -35 to -4 dBm, and at every
corner the gain falls 1 dB between -12 and -4 dBm. The model is judged where
it was not fitted: its gain at 1 GHz is left out of its fit, its code table
from 27 C is compared at the corner at codes 0 and 7, and its IIP3 comes
from third-order terms fitted at 1 and 4 GHz and is compared with a
transistor two-tone at 2.4 GHz. The project's own rows come from the design
reviews (`doc/design_review.rst`). Every open item, with its reason, is in
`signoff/pending`.

### Low-power operating point

Where the radio senses only up to 2.5 GHz, a lower reference current on
IBIAS runs the same macro at about half the power, with production trim run
again at that current. The benches set it as 33 uA (`low_iref` in
`signoff/kasplen.toml`), which their kit mirror draws as 38.3 uA out of
IBIAS at tt (35.0 to 40.6 uA over the corners). Trim picks code 7, the top
code, at every process, so at this point it corrects nothing. These rows are
the project's own, from the same CI run on the extracted core, each bench at
the code that its own trim search picks:

| row at the low-power current | limit | tt | slow_hot | slow_cold | fast_cold | status |
| --- | --- | --- | --- | --- | --- | --- |
| supply power at the trimmed code (mW) | at most 6.5 | 6.34 | | | | met |
| gain at 1 GHz after trim, 30 mismatch samples (dB) | 12.5 to 13.5 | 12.79 to 12.94 | 12.69 to 12.85 | | 12.98 to 13.13 | met |
| gain, lowest from 0.1 to 2.5 GHz (dB) | at least 10 | 11.59 | 10.88 | 11.28 | 12.43 | met |
| S11, highest from 0.1 to 2.5 GHz (dB) | at most -7 | -11.24 | -9.90 | -11.57 | -11.72 | met |
| noise figure, highest from 0.1 to 2.5 GHz (dB) | at most 5 | 4.39 | 4.41 | 3.95 | 4.55 | met |
| Rollett K, lowest from 10 MHz to 20 GHz | above 1 | 1.24 | 1.34 | 1.23 | 1.13 | met |
| Edwards-Sinsky mu, lowest from 10 MHz to 20 GHz | above 1 | 1.12 | 1.19 | 1.11 | 1.06 | met |
| wake-up from PD falling (us) | at most 2 | 1.08 | 1.26 | 1.60 | 0.87 | met |
| model against transistors at 1 GHz (dB) | at most 0.5 | 0.0038 | 0.0020 | 0.0002 | 0.0046 | met |
| model against transistors, noise figure at 1 and 5 GHz, worse point (dB) | at most 0.5 | 0.0004 | 0.0009 | 0.0004 | 0.00005 | met |

The noise figure at 2.4 GHz is 3.93 dB at tt and 4.12 dB at slow_hot. At
the sf and fs crossings the trim ran once outside CI with 30 samples each
(`doc/crossings.rst`): sf holds, and at fs the trim runs out at code 7,
11.18 to 12.11 dB after trim, which `signoff/pending` lists. The 50 uA that
the plan first named gave 8.07 mW at the trimmed code, because the trim
climbed two codes (design failure "Power of the low-power point at
50 uA"); the sweep that found 33 uA is in `doc/attempts/lp_power_1.rst`.
The datasheet's section "Low-power operating point" sets both points side
by side, with the curves, the FoM and the model's card at each.

![Gain, S11 and noise figure at both operating points](doc/img/low_power.png)

### Release

The release checks ran once on the clean clone of commit fb33625, beside
the locked limits, after its CI run:

- `signoff run signoff/kasplen_core.toml --release` ended with
  `SIGNOFF PASS kasplen_core: 7 passed; not applicable: rebuilt, goals`,
  the lock, LEF, LVS, extraction, DRC, the tone row and the planted fault
  all passing, in 49 s.
- `signoff run signoff/kasplen.toml --release` ended with `SIGNOFF OPEN
  kasplen (not signed off): 2 passed; open: spec; not applicable: logic,
  liberty, arcs, reference, rebuilt, goals`, with 29 of 30 rows met (the
  low-power rows and the view's IIP2 row among them), all three planted
  faults caught, and the note that gain_band is unmet and recorded as out
  of reach. It took 885 s on 8 cores, and its `spec/values.csv` holds the
  same 383 values as the CI run's, compared line by line.

The differential configuration has no release run, because its top level
is not drawn and its IIP2 row is open.

### CI time

The `.ci/run` of commit fb33625 on a clean clone beside the locked limits,
with an empty HOME, took 1735 s, 28.9 minutes on 8 cores (rc 0),
with all three configurations: the tests and the drawn core's
configuration about 110 s, the rows of `signoff/kasplen.toml` 709 s and its
planted faults 116 s, and the rows of `signoff/kasplen_diff.toml` 621 s and
its planted fault 180 s, since the fault reruns the supply row, whose
`balance` runs now carry the two-tone. The longest benches are the core's `p1db`,
`recovery` and `model`, 280 to 342 s, 231 to 263 s and 195 to 254 s a corner, and the longest differential
bench is `pd`, 112 to 126 s a corner. The 90 IIP2 samples run in the `balance`
deck, after its AC runs on the same draw, so each sample runs its trim
search once; they add about 16 s of ngspice a sample. The model
bench's second-order check adds about 40 s a run. The `.ci/run` of commit
919b5c3, which changed only documents after it, took 1766 s (29.4 minutes)
with the same verdicts, so the run has little margin on this machine.

The `.ci/run` of commit fe10961, which added the view's noise rows, took
2934 s (48.9 minutes) on this machine with the same verdicts (rc 0), over
the specification's 30. The rows of `signoff/kasplen.toml` took 1323 s and
its faults 192 s, and those of `signoff/kasplen_diff.toml` 1103 s and its
fault 199 s. Its longest benches were the core's `p1db`, `recovery` and
`model`, 435 to 566 s, 481 to 498 s and 400 to 470 s a corner, and the
differential `pd`, 190 to 214 s, all about 1.6 to 2 times their times in
the run of fb33625, though only the model bench changed: its noise runs on
the view take about a second a corner. The slowing is this machine's, not
the change's, but CI on it is over the 30 minutes. The `.ci/run` of commit
48233bd, which changed only documents after it, took 2887 s (48.1 minutes)
with the same verdicts; its longest bench was again the core's `p1db`, 531
to 575 s a corner.

The same work ran slower on this machine than in earlier sessions: the
core's `p1db` took 293 to 368 s a corner in the CI run of commit 18b0afb
against 227 to 269 s in that of commit e1ee019, and `recovery` 278 to
326 s against 208 s. That run, with the IIP2 in a deck of its own and
stopped at 20 ns, took 2008 s (33.5 minutes), over the specification's 30,
which is why the two-tone moved into the `balance` deck. The differential
P1dB, 8 to 12 minutes a corner on two halves, would add about 40 minutes
of ngspice, half again the differential rows' own, to a run that is
already at 28.9 minutes, so it stays outside CI (`make diff-p1db`). Only SIGNOFF PASS is signed off. The single-ended macro with
its power-down pin is released with the band floor, missed at the slow
corners and at the typical process at 85 C and 1.14 V, as its one recorded
miss.

### Drawn core

The core is 161 x 94 um (15,107 um2), drawn by `layout/kasplen.py` from the
kit's PCells. `signoff run signoff/kasplen_core.toml` in the same `.ci/run`
passes DRC with zero errors, matches LVS, and holds the tone row on the
extraction (SIGNOFF PASS). The layout script also writes the LEF abstract
that places the macro, which the same run checks against the drawing. M1 and M2 are interdigitated in one row with
dummies at its ends, and the load segments sit around MPREF in one array
with dummies, with the bleed row below and the three MIM capacitors above.

![Drawn core](doc/img/layout.png)

The datasheet, `doc/datasheet.rst`, gives the operating conditions, every
row with its minimum, typical and maximum, the curves, the layout, the
Verilog-A view and the trim routine. Kasplen has no logic function: the trim
pins are static levels, so the project has no logic bench, timing or digital
flow.

## Differential version

`kasplen_diff` (`circuits/kasplen_diff.sp`) is the differential macro for a
double-balanced mixer. Over 0.1 to 5 GHz the harmonics and difference
products of strong signals fall inside the band, and the mixer's balance
only suppresses them if it is driven differentially. The cell holds the
released core twice, unchanged, as the P and N halves. The balun is a board
part in front of it, with its centre tap at VSS, and each half sees 50 ohm,
half of the balun's 100-ohm differential port, so each keeps the core's
match, gain, noise cancelling and stability. The halves share the trim and
PD pins, and their IBIAS pins are joined into one port. There are no
crossing capacitors between the halves, because at 5 GHz the half's phase
would turn them into a negative input conductance
(`doc/design_review.rst`, case V2). The top level is not drawn yet, and
every row runs on the core's extraction in both halves.

```
 50-ohm        balun (board)               kasplen_diff
 source ──┤ 1:2 in impedance ├─ 1 nF ─ RFINP ─► [ kasplen, P half ] ─► RFOUTP ──► mixer, + input
          │ centre tap at VSS├─ 1 nF ─ RFINN ─► [ kasplen, N half ] ─► RFOUTN ──► mixer, - input
                                   TRIM2..TRIM0 and PD shared, IBIAS joined (200 uA out)
```

| port | direction | level | function |
| --- | --- | --- | --- |
| RFINP, RFINN | input | self-biased, as the core's RFIN | differential RF input from the balun, each with its own DC block off the macro |
| RFOUTP, RFOUTN | output | DC as the core's RFOUT | into the mixer's two inputs, each 250 fF in parallel with 2 kohm to VSS; RFOUTP belongs to the half driven from RFINP |
| IBIAS | input | as the core's | 200 uA drawn out of the pin, 100 uA for each half |
| TRIM2, TRIM1, TRIM0, PD | input | CMOS, 0 or VDD | shared by both halves |
| VDD, VSS | supply | as the core's | |

The port order is `RFINP RFINN RFOUTP RFOUTN IBIAS TRIM2 TRIM1 TRIM0 PD VDD VSS`.

A balun with an insertion loss of L dB in front of the macro adds L dB to
the noise figure below, which counts the noise from the balun's 100-ohm
port. The benches use an ideal, noiseless balun of coupled inductors with
k = 1 from one 50-ohm source at 290 K, so the figures are the macro's own.
Each output carries the mixer's 250 fF and 2 kohm, and the differential
gain is v(RFOUTP, RFOUTN) over v(RFINP, RFINN).

Every figure below is from `signoff run signoff/kasplen_diff.toml` in the
CI run of commit fb33625, with both halves the extracted core, except the
P1dB, which `make diff-p1db` ran on the same halves outside CI (commit
7b4ce48). Every row that the CI run of commit e1ee019 also ran reads the
same figures. The single-ended column gives the core's figure at the same
corner as the differential's worst, from the same CI run.

| row | limit | tt | slow_hot | slow_cold | fast_cold | single-ended | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| differential gain, lowest from 0.1 to 5 GHz (dB) | at least 10 | 10.46 | 9.00 | 9.66 | 11.24 | 9.00 | missed at the slow corners, and at the typical process at 85 C and 1.14 V, as the core's |
| differential gain at 1 GHz after trim, 30 samples (dB) | 12.5 to 13.5 | 13.01 to 13.06 | 12.82 to 13.18 | | 12.98 to 13.04 | 12.82 to 13.18 | met |
| Sdd11, highest from 0.1 to 5 GHz (dB) | at most -7 | -7.59 | -7.13 | -7.90 | -7.35 | -7.13 (S11) | met |
| noise figure, 100-ohm source, highest from 0.1 to 5 GHz (dB) | at most 5 | 3.73 | 4.06 | 3.36 | 4.00 | 4.06 | met |
| noise figure at 2.4 GHz (dB), stretch | at most 3.8 | 3.26 | 3.58 | 2.99 | 3.31 | 3.58 | met |
| input P1dB at 1 GHz, source power before the balun (dBm) | at least -19 | -5.17 | -8.64 | -5.81 | -2.88 | -11.55 | met, outside CI |
| gain error between RFOUTP and RFOUTN, 30 samples (dB) | at most 0.3 | 0.002 to 0.064 | 0.002 to 0.049 | | 0.009 to 0.086 | | met |
| phase error between RFOUTP and RFOUTN, 30 samples (degrees) | at most 2 | 0.01 to 0.55 | 0.01 to 0.56 | | 0.01 to 0.59 | | met |
| common-mode to differential gain over differential gain, 30 samples (dB) | at most -30 | -69.6 to -42.9 | | | | | met |
| VDD ripple to differential output, 1 MHz to 5 GHz, 30 samples (dB) | at most -30 | -57.4 to -36.4 | | | | | met |
| Rollett K of Sdd, lowest from 10 MHz to 20 GHz | above 1 | 1.61 | 1.75 | 1.59 | 1.45 | 1.45 | met |
| mu of Sdd, lowest from 10 MHz to 20 GHz | above 1 | 1.24 | 1.35 | 1.22 | 1.16 | 1.16 | met |
| mu of Scc, lowest from 10 MHz to 20 GHz | above 1 | 1.24 | 1.35 | 1.22 | 1.16 | | met |
| supply power at the trimmed code (mW) | at most 26 | 25.37 | | | | 12.69 | met |
| tone gain, -40 dBm at 1 GHz before the balun (dB) | 12.5 to 13.5 at tt, at least 10 | 13.04 | 12.40 | 12.30 | 13.16 | 12.30 | met |
| start-up settling (us) | at most 2 | 0.93 | 1.14 | 1.47 | 0.72 | 1.47 | met |
| wake-up from PD falling (us) | at most 2 | 0.96 | 1.15 | 1.44 | 0.76 | 1.45 | met |
| supply current in power-down (uA) | at most 4 | 0.040 | 0.067 | 0.002 | 0.015 | 0.033 | met |
| input IP2, two tones at 2.0 and 2.1 GHz, -25 dBm each, 30 samples (dBm) | at least +40 | +41.60 | +38.88 | | +38.52 | +5.95 (tt, the half's own) | missed at slow_hot and fast_cold, listed |

By symmetry a half with its 50-ohm share of the source is the core, so the
gain, match, noise and stability rows equal the core's, and the P1dB rises
by 3 dB, because each half gets half of the source's power. What is new
comes from mismatch between the halves: the 30 samples at each corner keep
the outputs within 0.09 dB and 0.6 degrees of balance, and a common-mode
input reaches the differential output at least 42.9 dB below the
differential gain at tt, and VDD ripple at least 36.4 dB below itself.

The even-order products of the halves cancel to a similar degree. The
`balance` bench runs a two-tone at 2.0 and 2.1 GHz on each of its samples,
-25 dBm a tone before the balun, and the worst of 30 samples reads +41.60 dBm
at tt, +38.88 dBm at slow_hot and +38.52 dBm at fast_cold, against +40 dBm and
against +5.95 dBm for the half on its own. Without mismatch the same bench
reads +89.5 dBm or more, its floor (`make diff-iip2`). The row misses at
slow_hot and fast_cold. The cause is the threshold and length mismatch of
the follower M3 between the halves, found by planting each device group's
own 1 sigma on one half (`doc/design_failures.rst`). Three recorded attempts
(`doc/attempts/diff_iip2_1.rst` to `diff_iip2_3.rst`) met the row with more
M2 and less bleed, or with two and four times M3's area, but each raised
the trimmed code and put S11 at slow_hot over -7 dB, so none was kept and
the row is listed in `signoff/pending`. A real balun adds its own product
in phase or against the halves'. At tt the halves leave a balun about
0.04 dB of amplitude and 0.7 degrees of phase imbalance,
and at the two missing corners nothing. The datasheet gives the IIP2
against the balun's imbalance from transistors, from two instances of the
view and from the closed form of the design review.

![Differential IIP2 against the balun's imbalance at tt](doc/img/balun.png)

The differential P1dB is met at the four corners, -8.64 dBm at slow_hot the
lowest, but its deck takes 8 to 12 minutes a corner and does not fit in the
CI run beside the IIP2 samples, so its row is listed with those figures.

Supply power of both macros, from `signoff sim` of the `power` bench at each
corner on the extracted core of commit 40daf32 (the CI run of e1ee019 gives
the same figures at tt):

| macro | code | tt | slow_hot | slow_cold | fast_cold |
| --- | --- | --- | --- | --- | --- |
| kasplen (mW) | mid code 4 | 11.76 | 9.92 | 9.52 | 13.86 |
| kasplen (mW) | trimmed code (5, 4, 4, 5) | 12.69 | 9.92 | 9.52 | 14.94 |
| kasplen_diff (mW) | mid code 4 | 23.53 | 19.84 | 19.04 | 27.71 |
| kasplen_diff (mW) | trimmed code (5, 4, 4, 5) | 25.37 | 19.84 | 19.04 | 29.88 |

The power row is taken at the trimmed code, because trim picks code 5 at
tt and each code adds about 0.8 mA a half (`doc/design_review.rst`, case
V5). At the low-power current the differential macro would draw about
twice the core's 6.34 mW, which no row of this configuration judges yet.

## Set-up and use

Two commands do all of the set-up on a fresh machine. The first draws the
core and runs the three sign-off configurations, the drawn core's DRC, LVS
and tone row, then every bench of the single-ended macro and of the
differential macro at every corner on the extraction. The second passes
the tests and then runs the same sign-off (it is the command that CI runs):

```
make signoff
make check
```

Both install the Python packages that the project imports (numpy, scipy,
scikit-rf, matplotlib, pytest) and the project's own `kasplen` package. They
need these tools on the machine: ngspice 45, OpenVAF, KLayout, the IHP SG13G2 PDK
under `PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that every
failure is on the pending list, `signoff/pending`, which `make check` prints
before the run.

While designing, `make sim BENCH=ac CORNER=tt` runs one bench at one corner on
the schematic, `make layout` draws the core into `build/layout/kasplen.gds`
and writes its LEF abstract `build/layout/kasplen.lef` beside it,
`make layout-plot` redraws `doc/img/layout.png` from it, `make gmid`
regenerates the gm/ID tables, and `make plots` redraws `doc/img/curves.png`
from the last full run, with the datasheet's other curves and the power-down
plot. `make -j4
crossings` runs the crossings of `doc/crossings.rst`, and `make linearity`
sweeps IIP3 and P1dB over the band on the fitted model of the last full run
(into `build/linearity/` and `doc/img/linearity.png`). `make diff-p1db`
runs the differential P1dB at the four corners, `make diff-iip2` the
differential two-tone without mismatch at tt, slow_hot and fast_cold (the
bench's floor), and `make diff-balun` the differential two-tone at tt
behind a balun with amplitude and phase imbalance, with the half's own
two-tone beside it, into `build/balun/`; CI runs none of these.

## Layout of the project

| path | contents |
| --- | --- |
| `circuits/kasplen.sp` | the core, one subcircuit with the reasons for its sizes |
| `circuits/kasplen_diff.sp` | the differential macro, two instances of the core |
| `layout/` | the script that draws the core from the kit's PCells, and its plot |
| `models/` | the Verilog-A view, the linearity sweep on it, and the reader of two views behind an imbalanced balun |
| `benches/` | ngspice testbenches, the shared fixture and trim search, the trim, noise and op bench scripts; `benches/diff/` holds the differential fixture with its ideal balun, the imbalanced balun and the differential decks |
| `crossings/` | the corners of the crossings run |
| `kasplen/` | production trim routine, S-parameter, mixed-mode, tone, two-tone, compression and recovery readers, the device classifier of the noise and op benches, the model fit, the balun's closed form and the collector of its runs |
| `gmid/` | gm/ID table generator, its tables, and the sizing-condition script |
| `signoff/` | the sign-off configurations of the drawn core, the single-ended and the differential macro, the differential benches that run outside CI, the limits and the pending list |
| `doc/` | the datasheet, sizing notes, verification, the design review table, design failures, crossings, the attempt records, the balun-imbalance table and the plot scripts |
| `tests/` | pytest tests, with their inputs and the planted faults in `tests/cases/` |
