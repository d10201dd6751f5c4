Verification
============

Every specification row is judged by ``signoff run signoff/kasplen.toml`` at
the four locked corners (tt; slow_hot ss, 1.14 V, 85 C; slow_cold ss, 1.14 V,
-40 C; fast_cold ff, 1.26 V, -40 C, with the resistor, capacitor and bipolar
corners that go with them). Every bench runs on the extracted core: ``make
layout`` draws it from ``layout/kasplen.py``, and signoff extracts it with
Magic, with wire capacitance (``parasitics = "c"``) and every finger as its
own device. ``signoff run signoff/kasplen_core.toml`` checks the drawing
itself, with DRC, LVS and the typical tone row on the same extraction.

Testbenches
-----------

Every bench drives RFIN from a 50-ohm source through a 1 nF DC block, draws
the reference current out of IBIAS through a kit NMOS mirror (so the noise of
a real sink is counted), drives the trim pins from the supply, holds PD at VSS unless the
bench moves it, and loads RFOUT with 250 fF and 2 kohm, except ``sp``. The
shared lines are in ``benches/fixture.inc``, where PD's edges are deck
parameters whose defaults lie past the end of every run. The reference
current is the deck parameter ``iref``, 100 uA unless a row sets it. The
low-power rows set it with ``at = { iref = "$low_iref" }``, where
``low_iref`` is the one place that states the low-power current (33 uA, in
the ``[vars]`` of ``signoff/kasplen.toml``), and signoff runs those benches a
second time at each corner with it, in folders named ``CORNER_iref_33u``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analysis
     - Figures judged
     - Other figures printed
   * - ``trim``
     - 1 GHz gain of every code at 27 C and 1.2 V, 30 mismatch samples at
       tt, slow_hot and fast_cold, production trim routine
     - ``gain_db``
     - ``gain_code0_db`` to ``gain_code7_db``, ``code``, ``end_code``,
       ``repeat_delta_db``
   * - ``ac``
     - .ac 10 MHz to 20 GHz
     - ``gain_min_db``; at the low-power current ``gain_min_2g5_db``, the
       lowest from 0.1 to 2.5 GHz
     - gain at 0.1, 1, 2.5 and 5 GHz, peak gain
   * - ``sp``
     - .sp 10 MHz to 21 GHz between 50-ohm ports with DC blocks, read by
       ``kasplen.sparams``
     - ``s11_max_db``, ``k_min``, ``mu_min``; at the low-power current
       ``s11_max_2g5_db``, the highest from 0.1 to 2.5 GHz
     - ``trim_code``
   * - ``noise``
     - .noise 0.1 to 5 GHz in 50 MHz steps; the noise that the circuit adds over that of 50 ohm at 290 K, with the source resistor's own share taken out
     - ``nf_max_db``, ``nf_2g4_db``, the reference and bleed terms; at the
       low-power current ``nf_max_2g5_db``, the highest from 0.1 to 2.5 GHz
     - ``nf_1g_db`` and the noise factor term of M1, the load, Rf, M2, M3,
       the bleed with its gate resistor, the bleed's source switches, the
       output resistor, Rb, the MIM capacitors, the mixer load and the
       reference (MPREF, the VBP filter, the bench mirror, the trim
       switches and inverters, and the power-down switches and gates) at
       0.1, 2.4 and 5 GHz
   * - ``p1db``
     - one 2.54 us transient at 1 GHz on a 100 ps step, whose available
       input power steps from -35 to -4 dBm (-35, -25, -20, -16 dBm, then
       2 dB steps from -12 dBm), each level held for the slowest corner
       whose crossing it brackets (500 ns at -12 dBm, 650 ns at -10 and
       -8 dBm, 350 ns at -6 dBm, 150 ns at -4 dBm, 40 to 100 ns below
       -12 dBm), each step read over its last 8 ns by
       ``kasplen.compression``
     - ``ip1db_dbm``
     - gain at each level, ``gain_change_at_p1db_db`` (-1 for a fall, +1
       for a rise), ``expansion_db``
   * - ``power``
     - 3 us transient from a 100 ns supply ramp at code 4, and the same at
       the code of the bench's trim search
     - ``power_mw``; at the low-power current ``power_trimmed_mw``
     - ``idd_ma``, ``idd_trimmed_ma``, ``trim_code``
   * - ``tone``
     - 12 ns transient with -40 dBm at 1 GHz, read by ``kasplen.tone``
     - ``gain_db``
     -
   * - ``startup``
     - 10 us transient from the 100 ns ramp of the supply, the trim pins and
       the reference, with no input
     - ``settle_us``, from the supply at 90% until RFIN and RFOUT stay
       within 10 mV of their final values
     - ``trim_code``
   * - ``pd``
     - at the trimmed code with no input, a 15.2 us transient from the
       operating point in which PD rises at 0.2 us and falls at 10.2 us, each
       edge 1 ns long, and a 6 us transient from the power-down operating
       point in which PD falls at 1 us; each run ends 5 us after PD falls
     - ``current_ua``, the supply current into the macro's VDD over the last
       microsecond of the first power-down or the first microsecond of the
       second, the larger; ``wakeup_us``, from PD falling through half the
       supply until RFIN and RFOUT stay within 10 mV of their final values,
       the longer of the two
     - each run's current and wake-up time, the current over the
       microsecond before, the supply current on before and after, RFIN in
       the settled power-down, each node's wake-up time and drift
   * - ``recovery``
     - 2.61 us transient at 1 GHz from the operating point at the trimmed
       code: a -40 dBm tone throughout, and a 0 dBm burst in phase with it
       from 100 to 600 ns, read by ``kasplen.recovery``
     - ``recovery_us``, from the burst's end until the tone's gain, read in
       10-period windows, stays within 0.5 dB of its value before the burst
     - the gain before the burst and its drift there, the burst's end, the
       worst deviation after it
   * - ``model``
     - .op, .ac 0.1 to 5 GHz, .noise and two-tone transients (tones 50 MHz
       apart at -30 dBm each, from 1, 2.4 and 4 GHz, 30 ns each on a step of
       1/125 of the lower tone's period, read over the last 20 ns, one
       period of the spacing) on the core at its
       trimmed code, and .ac at 1 GHz at codes 0 and 7, the fit, then .ac at
       the three codes, the same .noise and the 2.4 GHz two-tone on the
       compiled Verilog-A view
     - ``gain_error_db``, ``code_error_db``, ``iip3_error_db``,
       ``iip2_error_db``, ``noise_error_db``, ``iip3_dbm``,
       ``iip3_core_dbm``; at the low-power current ``gain_error_db`` and
       ``noise_error_db``
     - each fitted parameter (``fit_*``), the worst fit error of the gain over
       the band, the 1 GHz gain of the core and of the view at each code, the
       noise figure of both at 1 and 5 GHz, and the power-down current of
       the core and the view with the view's gain in power-down; the bench
       stops if the view's noise at RFIN in power-down reaches 1e-3 of the
       source resistor's
   * - ``op``
     - operating point at code 4, for the sizing notes
     - none
     - node voltages, bench supply current, the bench sink's current and
       saturation margin, current and gm of each device group

The ``noise`` and ``op`` benches are command benches. They group the devices
of the netlist that is simulated by model and terminal nets
(``kasplen/devices.py``), because the extraction renumbers every device and
writes each finger on its own. A device that no rule knows, or an empty group,
fails the run, and the noise terms with the source must add up to the whole
output noise. The start-up bench takes its final values from the last point of
the run and fails when they still drift by more than 1 mV over the last 2 us
or when a node never settles. The ``pd`` bench does the same after PD falls
(both read the settling with ``benches/settle.inc``),
and it also fails when PD never crosses half the supply, when a node never
leaves its band after PD falls, or when the power-down current of its last
two microseconds differs by more than 10% and 1 nA. The ``recovery`` reader
fails on a record with no burst or more than one, a gain that has not
settled before the burst, a gain that never returns to its band, and a
record that ends before the gain has stayed in the band for as long as it
took to get there, and 0.5 us at least.

Every bench finds its trim code first with ``benches/trim_search.inc``. It
simulates the 1 GHz gain of every code at 27 C and 1.2 V, keeps the code
nearest 13 dB (the lower one on a tie), and resets the deck to its own
corner at that code. It sets the codes by altering the supply and pin
sources, with one reset at the end, because each reset parses the kit's
models again. Against the search that reset at every code it gave the same
eight gains and codes in ``signoff sim`` runs of ``ac`` at tt and slow_hot and
of ``p1db`` at tt, and every figure of the CI run of commit e1ee019 but the noise
rows equals that of the CI run of commit 4ff0aa1 to the digits that the
README prints. The ``sp`` bench searches on a second
copy of the macro that has the mixer load, because its 50-ohm port would lower
the follower's gain. The ``trim`` bench is a command bench, since the
production routine is Python. It changes the pins with ``alter`` and never
resets the circuit, so one mismatch draw holds over the eight codes, and it
simulates code 0 a second time to show that (``repeat_delta_db``).

Some rules are coded twice, and a change to one must go into the other:

- The trim rule (nearest 13 dB, a tie to the lower code) is in
  ``kasplen.trim`` for production and in the ngspice control language of
  ``benches/trim_search.inc``, because a plain deck cannot call Python.
- The ``trim`` bench writes its own copy of the fixture lines with DC
  sources, which ``alter`` sets by value, where the search has to give the
  ramped sources of ``benches/fixture.inc`` a whole PWL list.
- Band edges that the sweep grid misses are taken by ``meas ... find`` in the
  ``ac`` deck, and by interpolation in ``kasplen.sparams`` for S11, K and mu.

The P1dB is the first input power at which the gain has moved 1 dB from its
small-signal value in either direction. A follower that cuts off raises the
gain instead of lowering it, so a search for compression alone would miss it.
It is interpolated between the two levels around the crossing. When no
level up to the top of the sweep (-4 dBm) moves the gain by 1 dB, the reader
prints the gains and fails the run. The slow bias nodes (the gates of M3 and
of the bleed) are pumped by a large tone, so each level that brackets a
crossing at some corner is held until the pumping has settled there, and
the others are short. The bench's comments give each hold and what the
shorter holds and the 100 ps step moved (at most 0.06 dB on the P1dB
against a 50 ps bench with 800 ns holds, at the four corners on the
extraction of commit 5aca430). The holds are set for the crossings at
100 uA, and the bench is not run at the low-power current.

The model is judged where it was not fitted. Its gain and poles are a
least-squares fit of the decade sweep, which does not hold 1 GHz, and it is
compared with the core at 1 GHz at the trimmed code (``gain_error_db``), and
at codes 0 and 7 at the corner (``code_error_db``), where its code table
still comes from 27 C and 1.2 V. Its third-order terms are fitted from the
two-tone runs at 1 and 4 GHz, and its IIP3 is compared with the core's own
two-tone at 2.4 GHz (``iip3_error_db``), which the fit never sees. Its
noise voltage and current are fitted to the core's noise figure at 1 and
5 GHz with the closed form, and a noise run on the compiled view is
compared with the core's at the same points (``noise_error_db``), so the
row judges the compiled view against its equations.

Low-power rows
--------------

The rows whose names start with ``lp_`` are the project's own and judge the
low-power operating point. They run the same benches with ``iref`` at the
low-power current, each bench at the code that its own trim search picks
there: ``power_trimmed_mw`` at tt (at most 6.5 mW), the ``trim`` bench with
30 mismatch samples at tt, slow_hot and fast_cold at 27 C and 1.2 V (12.5 to
13.5 dB), and at the four corners the gain, S11 and noise figure over 0.1 to
2.5 GHz, K and mu from 10 MHz to 20 GHz, the wake-up from the ``pd`` bench
and the model's 1 GHz gain against the core, with the view fitted again at
that current. The ``p1db``, ``tone``, ``startup`` and ``recovery`` benches
do not run at the low-power current, because no row reads them there. The
trim at the sf and fs crossings runs at that current once outside CI
(``make crossings``, ``doc/crossings.rst``), and its miss at fs is listed
in ``signoff/pending``.

The trim routine's tests hold it on tables with known answers at both
currents: one file with a table at each current, where each current picks
from its own gains in either order, a low-power table whose best code is
below the top one, a low-power table that runs out and takes code 7, a
current with no table, a code missing at one current only, and the command
line at each current.

Differential rows
-----------------

``signoff run signoff/kasplen_diff.toml`` judges the differential macro at
the same four corners, with both halves the core's extraction under the
core's layout key. Its decks are in ``benches/diff/``. The fixture includes
the core's (supply, pins, power-down and the kit mirror), adds a second
output device to the mirror so that the joined IBIAS port sinks twice the
reference, and puts the ideal balun in front of the macro: the source into
a 10 uH primary and a centre-tapped secondary of two 5 uH windings, every
pair coupled with k = 1, the centre tap at VSS through a source ``vcm`` that
drives the common mode, and a 1 nF block on each side. Each output carries
the mixer load. Two noiseless VCVS probes give ``rfin`` and ``rfout`` as the
differential voltages, so the core's trim search, gain sweep, tone reader,
power read and noise figure run on the differential macro unchanged, from
the include files that both decks share. The start-up and wake-up reads
wait for every node that the fixture lists, RFINP, RFINN, RFOUTP and RFOUTN
here.

- ``sp`` runs a four-port with 50-ohm ports in the order RFINP, RFINN,
  RFOUTP, RFOUTN, and ``kasplen.mixed_mode`` turns it into Sdd and Scc with
  scikit-rf's ``se2gmm(p=2)`` (100 and 25 ohm references) for Sdd11 and the
  K and mu rows. The trim code is found on the balun's copy, with the
  mixer load.
- ``balance`` runs three AC analyses of one draw: the balun's differential
  drive for the gain and phase error between the outputs, the centre tap
  for the common-mode gain from the mean input voltage over the
  differential gain (review case V4), and ``vmeter`` in the macro's supply
  for the ripple. The balance rows draw 30 samples at tt, slow_hot and
  fast_cold, and the conversion and supply rows use the tt samples.
- ``trim`` is the core's command bench with ``--differential``, which puts
  the differential macro behind the balun in its deck.
- ``balance`` then runs the core's two-tone at 2.0 and 2.1 GHz on the same
  draw, -25 dBm a tone from the one source before the balun, and reads the
  worse of the products at 0.1 and 4.1 GHz over the last 10 ns of 15 ns,
  so that the trim search runs once a sample. The tones rise over 5 ns,
  and the reader is told the level and checks it against the source's EMF
  in the record. The IIP2 row draws the same 30 samples at tt, slow_hot
  and fast_cold, because without mismatch the products cancel down to the
  bench's floor.

The tests in ``tests/test_differential.py`` run the balun and the readers of
the ``noise`` and ``balance`` decks with stand-in halves: 50-ohm resistors at
290 K read 3.0103 dB (3.0114 dB at 0.1 GHz, where the primary shunts the
source by 6.3 kohm), and inverting halves of gain 4.59 and 4.5 read
-34.07 dB of conversion, 0.172 dB of gain error and, with supply gains of
0.11 and 0.10, -40 dB of ripple. ``tests/test_mixed_mode.py`` holds the
mixed-mode reader on two equal halves, whose Sdd and Scc must equal the
half's own S, on coupled inputs, and on missing and garbled files.

Not run for the differential macro: the crossings, the low-power point, the
recovery and model benches, and any crossing capacitor (none is used, so no
sweep is recorded).

CI time
-------

Four bench changes kept the CI run under 20 minutes with the low-power
rows, and a fifth keeps it under 30 minutes with the IIP2 samples. Each was compared with the bench it replaced on the extracted core,
in ``signoff sim`` runs, before it was kept:

- ``p1db``: a 100 ps step, holds set by the corner that each level
  brackets, and a sweep ending at -4 dBm; the P1dB moved by at most 0.06 dB
  at the four corners, and a corner takes about 4 minutes instead of 18.
- ``recovery``: only the three nodes that the reader needs are saved, and
  the run stops 2 us after the burst; the recovery at tt is 0.347 us, as
  before.
- ``model``: each two-tone run is stepped at 1/125 of its lower tone's
  period instead of 2 ps for all, and read over one period of the 50 MHz
  spacing after 10 ns instead of two. The step moved the IIP3 of the core
  and of the view by at most 0.015 dB at tt at both currents, and the
  shorter window by at most 0.01 dB at the four corners at both currents,
  where the fitted k3d moved by under 0.5% and k3 by at most 0.03 1/V2.
- ``pd``: each run stops 5 us after PD falls instead of 10 us; the wake-up
  times and currents are unchanged in the fourth digit at the four corners
  and both currents.
- the differential two-tone: it first ran as a deck of its own, stopped at
  20 ns, and the CI run of commit 18b0afb took 33.5 minutes with it. It now
  runs in the ``balance`` deck after the AC runs of the same draw, so the
  trim search runs once a sample, and stops at 15 ns. On the worst samples
  at tt, slow_hot and fast_cold the 15 ns run reads within 0.06 dB of the
  20 ns run, and the ``balance`` figures of the CI run of commit fb33625
  equal those of e1ee019. That CI run took 28.9 minutes.

Measurement code
----------------

The trim routine and the readers in ``kasplen/`` are product code, tested by
``python3 -m pytest`` with inputs in ``tests/cases/``. The tests use signals
and tables with known answers (a tie, unequal values in both orders, a table
that is not monotonic, a resistive pad and an active two-port written by
ngspice with known K and mu, the port order swapped), and missing or garbled
inputs, which must fail. The model fit in ``kasplen/model.py`` is tested the
same way, with a response of known gain and poles in both orders, known R and
C, known noise sources, known third-order terms with and without their pole,
two-tone products of a known cubic in both orders, a tone with its product,
and with garbled tables, an active input and figures that no noise fits.
The recovery reader is tested with a known step, an exponential recovery, a
gain that never recovers, moving DC levels, a burst at either end, two
bursts, and garbled, short and non-finite files.

Planted faults
--------------

Each fault is a patch that ``signoff run`` applies to a copy of the project,
whose first lines say that it is a deliberate test bug. The copy is rebuilt
with ``make layout`` where the patch touches the core, and the run must turn
a passing item into a failing one.

.. list-table::
   :header-rows: 1

   * - Patch in ``tests/cases/``
     - Slip
     - Caught by
   * - ``fault_mpref_half_width.patch``
     - MPREF at half its width in the netlist and in the drawing, so the
       reference mirror is off by two and the supply current rises by 1.7
     - ``spec:power`` of ``signoff/kasplen.toml`` (19.2 mW at tt in
       ``signoff sim signoff/kasplen.toml power --corner tt`` on the patched
       copy)
   * - ``fault_rf_double_length.patch``
     - Rf at twice its length in the netlist and in the drawing
     - ``spec:s11`` of ``signoff/kasplen.toml`` (-6.64 dB at tt), while the
       model bench's fitted input resistance moves from 39.5 to 57.9 ohm and
       its first pole from 5.55 to 3.61 GHz at tt (``signoff sim`` runs of
       ``sp`` and ``model`` on the patched copy)
   * - ``fault_bleed_nand.patch``
     - the source switch of the 4-unit bleed segment left on the trim
       inverter's output instead of NAND(TRIM2, PDB), in the netlist and in
       the drawing, so the segment stays on in power-down
     - ``spec:pd_current`` of ``signoff/kasplen.toml`` (301 uA at slow_hot
       in ``signoff sim signoff/kasplen.toml pd --corner slow_hot`` on the
       patched copy)
   * - ``fault_bleed_source.patch``
     - the drawn 4-unit bleed segment with its source on the 2-unit switch
     - ``lvs`` of ``signoff/kasplen_core.toml``
   * - ``fault_diff_trim0_vss.patch``
     - the N half's TRIM0 tied to VSS in ``circuits/kasplen_diff.sp``, so at
       the trimmed code 5 the N half runs at code 4
     - ``spec:supply`` of ``signoff/kasplen_diff.toml`` (-20.1 dB at tt
       without mismatch, against -30 dB, in ``signoff sim
       signoff/kasplen_diff.toml balance --corner tt --samples 0`` on the
       patched copy, where the gain error reads 0.48 dB and the conversion
       -29.3 dB)

M2 at half its width was tried first as the circuit slip and is not used.
The trim moved to code 6 and the typical tone gain stayed at 13.19 dB, so
the trim hides slips of a few dB in the gain, and the power row is the one
that a mirror ratio breaks.

Outside CI
----------

The crossings (``make -j4 crossings``, ``doc/crossings.rst``), with the
trim at sf and fs at both currents, and the linearity sweep on the model
(``make linearity``, ``doc/datasheet.rst``) were run once and are not part
of CI.

The differential P1dB (``make diff-p1db``) ran once at the four corners on
the extracted halves of commit 7b4ce48, on four cores, in 12 minutes:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Input P1dB, source before the balun (dBm)
     - -5.17
     - -8.64
     - -5.81
     - -2.88

A shorter deck was tried, as review case W3 asks: the holds of the levels
from -12 dBm up scaled by each corner's pumping time constant over that of
slow_cold (150, 220, 240 and 110 ns), with the small-signal step kept. It
read -5.11, -8.61 and -2.74 dBm at tt, slow_hot and fast_cold, so fast_cold
moved by +0.145 dB, over the 0.1 dB that the check allows, because its
crossing level was held for only 1.5 time constants where the deck it
replaced holds 3.2. The slow corners keep 92% and 100% of the holds, so the
deck would still run about 11 and 12 minutes a corner there, and with the
IIP2 samples CI has no room for that (section CI time). The scaled holds
were not kept, and the row stays listed with the four figures above.

The floor of the differential two-tone without mismatch (``make
diff-iip2``, the CI bench with no samples) is, at -25 dBm a tone on the
extracted halves of commit 7b4ce48, with the two-tone in the ``balance``
deck and its run stopped at 15 ns:

.. list-table::
   :header-rows: 1

   * - Product
     - tt
     - slow_hot
     - fast_cold
   * - 0.1 GHz (dBm)
     - +90.2
     - +94.2
     - +89.5
   * - 4.1 GHz (dBm)
     - +94.5
     - +99.7
     - +93.3

With the run stopped at 20 ns, as first built, the floors at -20 dBm a tone
were +88.6, +84.7 and +88.5 dBm (0.1 GHz) and +80.5, +78.0 and +80.7 dBm
(4.1 GHz). On the worst mismatch samples of those 20 ns runs the readings
at three levels were:

.. list-table::
   :header-rows: 1

   * - Sample (0.1 GHz, 4.1 GHz, dBm)
     - -30 dBm
     - -25 dBm
     - -20 dBm
   * - tt, sample 13
     - +41.76, +45.58
     - +41.55, +45.39
     - +40.92, +44.86
   * - fast_cold, sample 17
     - +38.62, +41.70
     - +38.47, +41.58
     - +38.04, +41.25
   * - fast_cold, sample 13
     - +40.03, +43.55
     - +39.87, +43.44
     - +39.41, +43.13
   * - slow_hot, sample 10
     - +39.51, +40.27
     - +38.92, +39.78
     - +37.63, +38.59

So -25 and -20 dBm agree within 0.63 dB at tt and fast_cold, and the row is
taken at -25 dBm, because at slow_hot the product already grows faster than
the square of the level at -20 dBm. These runs used ngspice on the decks
that ``signoff sim`` wrote, with the level edited. Stopping at 15 ns moved
the three worst samples by 0.06 dB or less at -25 dBm.
