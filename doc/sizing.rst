Sizing
======

Device data
-----------

The kit's lv devices were measured before sizing with ``gmid/gmid.py``, which
sweeps each device at L = 0.13, 0.2 and 0.5 um with 0.4 V across it at 27 C
and the typical corner, and writes the tables in ``gmid/tables/`` and the plot
``doc/img/gmid.png``. Capacitances come from a 1 MHz AC run, so Cgd holds the
overlap and fringe of the model's pre-layout allowance. ``gmid/summary.py``
prints the points below for L = 0.13 um.

.. list-table:: sg13_lv_nmos, L = 0.13 um, 27 C, tt
   :header-rows: 1

   * - gm/ID (1/V)
     - ID/W (uA/um)
     - gm/W (mS/um)
     - gds/W (mS/um)
     - Cgs' (fF/um)
     - Cgd' (fF/um)
     - Cdb' (fF/um)
     - fT (GHz)
   * - 8
     - 37.2
     - 0.298
     - 0.023
     - 0.88
     - 0.46
     - 0.20
     - 35
   * - 9
     - 27.5
     - 0.247
     - 0.018
     - 0.86
     - 0.45
     - 0.20
     - 30
   * - 10
     - 20.5
     - 0.205
     - 0.015
     - 0.84
     - 0.45
     - 0.20
     - 25
   * - 11
     - 15.4
     - 0.170
     - 0.012
     - 0.82
     - 0.45
     - 0.20
     - 21
   * - 12
     - 11.7
     - 0.141
     - 0.010
     - 0.80
     - 0.44
     - 0.20
     - 18

The gate-drain capacitance is 0.45 fF/um, at the low end of the range that the
model parameters suggested and above the 0.36 fF/um of the process
specification, because the schematic model adds a pre-layout overlap
allowance (with ``pre_layout=0`` it falls to 0.32 fF/um). The gate-source
capacitance is only 0.84 fF/um, since the effective channel is 71 nm long. The
PMOS gives about half the transconductance per micron at the same gm/ID.

Sizing conditions
-----------------

``gmid/conditions.py`` evaluates the plan's three conditions at 5 GHz from
the tables, for the plan's targets of gm1 = 25 mS, gm2 = 55 mS, |Av1| = 2.7
and |Av| = 3.4, with gm2 from M2 alone (share 1.0) or 35% of it from the bleed
at gm/ID 6 (share 0.65). Cin holds both Miller factors. CY is the output
capacitance with the M2 gate-drain capacitance fed back through the 25-ohm
source impedance, which simulation showed to be the largest part of it.

=====  =====  ======  ======  ======  ======  =====  =======  =====
share  gm/ID  W1 um   W2 um   Cin fF  S11 dB  CY fF  Av at 5  P mW
=====  =====  ======  ======  ======  ======  =====  =======  =====
1.00   8      84      185     755     -5.85   539    3.44     12.4
1.00   9      101     223     894     -4.81   585    3.32     11.1
1.00   10     122     269     1064    -3.86   641    3.18     10.0
1.00   12     178     392     1510    -2.33   790    2.83     8.4
0.65   8      84      120     850     -5.11   579    3.33     9.5
0.65   9      101     145     955     -4.44   608    3.26     8.5
=====  =====  ======  ======  ======  ======  =====  =======  =====

By these estimates the three conditions do not close together under 12 mW.
The output bandwidth condition (3.4 at 5 GHz) needs gm/ID 8 or less, where the
power is above the limit with M2 alone, and the input capacitance is 0.75 pF
or more at every point, against the 0.5 pF budget, so S11 at 5 GHz would be
-5 to -6 dB.

The hand estimate of S11 is pessimistic. It treats the input as 50 ohm in
parallel with Cin, but the feedback admittance through Rf falls above the
first-stage pole at X, which acts like a series inductance and returns part of
the match at 5 GHz. Counted the same way, the first cut has about 1.2 pF of
gate capacitance on RFIN (M1, M2 and the bleed through its coupling
capacitor), and with 50-ohm ports it still reaches -7.2 dB at tt in the
``signoff run`` of ``.ci/run`` on this commit.

Chosen point
------------

From the hand estimates we took the current-reused bleed, which buys
transconductance for the output bandwidth without current, and kept M1 and M2
at minimum length. The sizes were then searched in simulation around that
point, with the trim search, the 5 GHz gain, S11 with 50-ohm ports, the noise
figure and the power at the four corners, and finally adjusted on the
benches themselves. The search scripts are scratch work and are not part of
the project. The sizes and the reason for each are beside the devices in
``circuits/kasplen.sp``.

The first-cut point at tt, 27 C, 1.2 V and code 4 is below. The currents and
transconductances are printed by the design-time bench ``op``
(``make sim BENCH=op``), which no row reads, and the bleed and load figures
are those of their segments that are on at code 4.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Bias
     - gm
   * - M1
     - 110 um / 0.13 um, 55 fingers
     - 3.09 mA, VGS 0.63 V
     - 28.3 mS (gm/ID 9.2)
   * - Load, 12 of 15 units
     - 9.38 um / 0.25 um a unit
     - 3.09 mA, VSG 0.80 V
     - cancelled
   * - Rf
     - rsil 1 um x 21.7 um
     - 159 ohm
     -
   * - M2
     - 190 um / 0.13 um, 95 fingers
     - 4.87 mA, VDS 0.46 V
     - 46.1 mS (gm/ID 9.5)
   * - Bleed, base and 4-unit segment
     - 30 um and 64 um / 0.13 um
     - 3.25 mA, VSG 0.74 V
     - 19.3 mS (gm/ID 5.9)
   * - M3
     - 38 um / 0.13 um, 19 fingers
     - 1.84 mA, VGS 0.74 V
     - 13.5 mS
   * - Cc, Rb
     - 2 pF cap_cmim, 100 kohm rhigh
     - G3 at VDD
     -
   * - Output resistor
     - rsil 4 um x 5.7 um
     - 12 ohm
     -

The auxiliary transconductance over that of the follower, (46.1 + 19.3) /
13.5 = 4.8, sits above the cancelling ratio 1 + Rf/Rs = 4.2. In the same
``signoff run`` the noise bench shows the M1 and load terms at 0.005 each at
0.1 GHz and 0.04 at 5 GHz at tt, so the cancellation holds over the band, and
the supply power at code 4 is 9.9 mW.
