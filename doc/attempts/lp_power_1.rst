Low-power attempt 1: the reference current
==========================================

The low-power operating point runs the macro from a lower reference
current over 0.1 to 2.5 GHz. At iref = 50 uA production trim picks code 6
at tt and slow_hot, and the supply power at that code is 8.07 mW at tt,
against a target of 6.5 mW at the trimmed code. The hand estimate of 7.0 to
7.4 mW had assumed that the trim would stay near code 4. The 1 GHz gain at
code 4 falls from 12.62 dB at 100 uA to 11.72 dB at 50 uA (tt), so the trim
climbs two codes, and each code costs about 0.54 mW at 50 uA.

What was changed
----------------

Nothing in the circuit. Only the bench parameter ``iref`` was swept, from
30 to 60 uA, with 100 uA beside it for reference. The netlist is that of
commit 6833567.

The points were judged on:

- the eight-code trim table at tt, slow_hot and fast_cold (at 27 C and
  1.2 V), and the code that the search picks
- the supply power at every code at tt, and at the trimmed code
- the band floor from 0.1 to 2.5 GHz at slow_hot (``gain_min_2g5_db``)
- at 30, 33 and 35 uA, the other low-power rows at the four corners (S11,
  noise figure and the band floor to 2.5 GHz, Rollett K and mu to 20 GHz)
- at slow_hot from 30 to 33 uA, and at tt and fast_cold at 33 uA, the trim
  bench with 30 mismatch samples

Every figure is from ``signoff sim signoff/kasplen.toml BENCH --corner C
--at iref=I`` on the extracted core that ``make layout`` drew from commit
6833567, with ``--at code=N`` added for the power at a given code and
``--samples 30`` for the trim bench. The runs were started in batches by a
scratch shell loop, one run folder each, which is not part of the project.

Figures
-------

Trimmed code and its 1 GHz gain from the ``ac`` bench at each corner, the
power at the trimmed code at tt from the ``power`` bench, and the band floor
to 2.5 GHz at slow_hot from the ``ac`` bench. At 34 uA the tt gain is the
one that the ``power`` bench's own search printed.

.. list-table::
   :header-rows: 1

   * - iref (uA)
     - tt, code and gain (dB)
     - slow_hot, code and gain (dB)
     - fast_cold, code and gain (dB)
     - Power at the trimmed code, tt (mW)
     - Band floor to 2.5 GHz, slow_hot (dB)
   * - 30
     - 7, 12.78
     - 7, 12.65
     - 7, 12.99
     - 5.92
     - 10.68
   * - 31
     - 7, 12.81
     - 7, 12.70
     - 7, 13.02
     - 6.06
     - 10.75
   * - 32
     - 7, 12.84
     - 7, 12.73
     - 7, 13.04
     - 6.20
     - 10.81
   * - 33
     - 7, 12.87
     - 7, 12.77
     - 7, 13.06
     - 6.34
     - 10.88
   * - 34
     - 7, 12.90
     - 7, 12.81
     - 7, 13.08
     - 6.48
     - 10.94
   * - 35
     - 7, 12.92
     - 7, 12.85
     - 7, 13.10
     - 6.61
     - 11.00
   * - 40
     - 7, 13.04
     - 7, 13.01
     - 7, 13.19
     - 7.29
     - 11.27
   * - 45
     - 7, 13.15
     - 7, 13.15
     - 6, 12.79
     - 7.95
     - 11.49
   * - 50
     - 6, 12.80
     - 6, 12.85
     - 6, 12.88
     - 8.07
     - 11.26
   * - 55
     - 6, 12.90
     - 6, 12.97
     - 6, 12.96
     - 8.66
     - 11.43
   * - 60
     - 6, 12.98
     - 6, 13.08
     - 6, 13.04
     - 9.25
     - 11.58
   * - 100
     - 5, 13.04
     - 4, 12.83
     - 5, 13.01
     - 12.69
     - 11.44

The power at 13 dB at tt, interpolated between the two codes around 13 dB
in the tt table and the power at those codes (``power`` at ``--at
code=N``), falls steadily as the current is lowered and the trim climbs:

.. list-table::
   :header-rows: 1

   * - iref (uA)
     - 100
     - 60
     - 55
     - 50
     - 45
     - 40
     - 35 and less
   * - Code at 13 dB, tt
     - 4.9
     - 6.0
     - 6.2
     - 6.5
     - 6.7
     - 6.9
     - above 7
   * - Power at 13 dB, tt (mW)
     - 12.60
     - 9.27
     - 8.80
     - 8.31
     - 7.79
     - 7.25
     - 12.92 dB at 6.61 mW (35 uA)

The gain is not a function of the load current alone. The load current is
(8 + code) units of the reference, so the three points below carry the same
load current, and the higher code gives far more gain for a little more
power (tt, ``ac`` and ``power`` benches):

.. list-table::
   :header-rows: 1

   * - iref and code
     - 1 GHz gain, tt (dB)
     - Power, tt (mW)
   * - 40 uA, code 7
     - 13.04
     - 7.29
   * - 50 uA, code 4
     - 11.72
     - 6.99
   * - 60 uA, code 2
     - 10.66
     - 6.76

At 33 uA the step from code 6 to code 7 gives 0.51 dB for 0.39 mW, about
1.3 dB/mW, while raising the current at code 7 from 30 to 35 uA gives
0.14 dB for 0.69 mW, about 0.2 dB/mW. The bleed segments that a code adds
bring transconductance with no current of their own, and at the lower
current M1 and M2 run at a higher gm/ID (11.8 and 11.7 at 33 uA and code 7,
against 8.6 and 8.9 at 100 uA and code 4, from the ``op`` bench at tt).

The trim bench with 30 mismatch samples picks code 7 in every sample:

.. list-table::
   :header-rows: 1

   * - Corner and iref
     - Gain after trim, 30 samples (dB)
     - Sigma at code 7 (dB)
   * - slow_hot, 30 uA
     - 12.56 to 12.73
     - 0.046
   * - slow_hot, 31 uA
     - 12.61 to 12.77
     - 0.045
   * - slow_hot, 32 uA
     - 12.65 to 12.81
     - 0.044
   * - slow_hot, 33 uA
     - 12.69 to 12.85
     - 0.043
   * - tt, 33 uA
     - 12.79 to 12.94
     - 0.041
   * - fast_cold, 33 uA
     - 12.98 to 13.13
     - 0.040

The other low-power rows at 33 uA, each bench at its own trimmed code
(code 7 at every corner):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - Gain, lowest from 0.1 to 2.5 GHz (dB), ``ac``
     - 11.59
     - 10.88
     - 11.28
     - 12.43
   * - S11, highest from 0.1 to 2.5 GHz (dB), ``sp``
     - -11.24
     - -9.90
     - -11.57
     - -11.72
   * - Noise figure, highest from 0.1 to 2.5 GHz (dB), ``noise``
     - 4.54
     - 4.56
     - 4.11
     - 4.69
   * - Rollett K, lowest from 10 MHz to 20 GHz, ``sp``
     - 1.24
     - 1.34
     - 1.23
     - 1.13
   * - Edwards-Sinsky mu, lowest from 10 MHz to 20 GHz, ``sp``
     - 1.12
     - 1.19
     - 1.11
     - 1.06

At 30 uA the same rows hold, with the band floor at 10.68 dB, S11 at
-9.51 dB (both slow_hot), the noise figure at 4.71 dB and mu at 1.05 (both
fast_cold) the closest to their limits. At 35 uA every row holds with more
room. Mu at fast_cold falls with the current (1.16 at 100 uA on the
extraction), and it is the stability figure to watch below 30 uA.

The ``op`` bench at tt and code 7 shows that the bench's reference sink
draws 38.3 uA out of IBIAS at iref = 33 uA, with 0.43 V of VDS above its
VDSAT, against 101.9 uA at iref = 100 uA. The sink is a kit mirror, and its
output sits at the IBIAS level while its diode sits lower, so its ratio
grows at low current. The macro's low-power point is therefore about
38 uA out of IBIAS, and the generator of the transceiver must be set to
that current, not to the 33 uA of the bench parameter.

Not run: ``startup``, ``pd``, ``recovery``, ``p1db``, ``tone`` and ``model``
at the low currents, which no low-power row reads, and the trim bench with
samples at tt and fast_cold below 33 uA.

Outcome
-------

The attempt reaches the target with no change to the circuit. At
iref = 33 uA (38.3 uA out of IBIAS at tt) the trim picks code 7 at tt,
slow_hot and fast_cold, the power at that code is 6.34 mW at tt, and every
low-power row holds at the four corners, with 12.69 dB the lowest of the 90
trimmed samples. No row of the 100 uA point can move, because the netlist
is unchanged.

The point has two weaknesses. The trim sits on its top code at every
corner, so it no longer corrects anything, and the gain after trim is set
by process and mismatch alone (12.69 to 13.13 dB over the 90 samples at
27 C). The power margin is small, because the power rises by 0.14 mW per uA
of iref at code 7, so 34 uA gives 6.48 mW and 35 uA 6.61 mW. Below 30 uA the
slowest samples would fall out of the trim window, so 30 uA (5.92 mW, 12.56 dB
the lowest sample at slow_hot) is the floor of this attempt. We take 33 uA,
which leaves 0.16 mW on the power and 0.19 dB on the trim window.
