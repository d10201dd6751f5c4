Design failures
===============

Each failure met while designing the first cut is kept here with its cause
and its fix. Figures of the present circuit are from the ``signoff run`` of
``.ci/run`` on this commit. Figures of earlier versions are from ``signoff
sim`` runs of those versions, or from scratch ngspice decks and search scripts
that are not part of the project, and each says which.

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

Open: 5 GHz gain and S11 at slow_hot
------------------------------------

At slow_hot the 5 GHz gain misses, and S11 at 5 GHz misses at slow_hot and
fast_cold. The two rows pull against each other through the gate capacitance
on RFIN. More transconductance (wider M2 and bleed) flattens the gain and
costs S11, and a smaller input costs gain. At slow_hot the slow devices at
85 C lose transconductance at the fixed reference current, so the droop from
1 to 5 GHz grows, while rsil rises by about 35% over its typical value and
Rin moves up with it.

Three sizing attempts were made, and the figures of the point each one ended
at are below. The first is from the ``signoff run`` of the first commit, the
second from the scratch search harness, whose S11 sweep included 5 GHz, and
the third from the ``signoff run`` of ``.ci/run`` on this commit. Corner
closure is the next piece of work, and the rows stand in
``signoff/pending``.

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
       taken at 4.73 GHz (the committed point, figures from the corrected
       benches)
     - 9.33
     - -6.82 at slow_hot, -6.94 at fast_cold
