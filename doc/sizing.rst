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
the match at 5 GHz. Counted the same way, the present point has about 1.1 pF
of gate capacitance on RFIN (M1, M2 and the bleed through its coupling
capacitor), and with 50-ohm ports it still reaches -7.57 dB at tt on the
extracted core, in the ``signoff run`` of ``.ci/run`` on commit 6401096.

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

The present point at tt, 27 C, 1.2 V and code 4 is below. The currents and
transconductances are from ``signoff sim signoff/kasplen.toml op --corner tt``
on the extracted core of commit 7d1f018, whose circuit and drawing are
those of this note. ``op`` is a design-time bench that no
row reads (``make sim BENCH=op`` runs it on the schematic), and the bleed and
load figures are those of their segments that are on at code 4. The gate
voltages follow from its node voltages (RFIN 0.64 V, VBP 0.40 V, OUT 0.42 V,
with G3 at VDD).

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Bias
     - gm
   * - M1
     - 102 um / 0.13 um, 30 fingers
     - 3.51 mA, VGS 0.64 V
     - 30.3 mS (gm/ID 8.6)
   * - Load, 12 of 15 units
     - 10.05 um / 0.22 um a unit, 3 fingers
     - 3.51 mA, VSG 0.80 V
     - cancelled
   * - Rf
     - rsil 1 um x 20.1 um
     - 148 ohm
     -
   * - M2
     - 184 um / 0.13 um, 40 fingers
     - 6.01 mA, VDS 0.42 V
     - 53.2 mS (gm/ID 8.9)
   * - Bleed, base and 4-unit segment
     - 26 um and 56 um / 0.13 um
     - 3.60 mA, VSG 0.78 V
     - 19.0 mS (gm/ID 5.3)
   * - M3
     - 38 um / 0.13 um, 19 fingers
     - 2.61 mA, VGS 0.78 V
     - 16.6 mS
   * - Cc, Rb
     - 1.9 pF cap_cmim, 100 kohm rhigh
     - G3 at VDD
     -
   * - Output resistor
     - rsil 4 um x 3 um
     - 7 ohm
     -

The auxiliary transconductance over that of the follower, (53.2 + 19.0) /
16.6 = 4.3, sits above the cancelling ratio 1 + Rf/Rs = 4.0. In
the ``signoff run`` of ``.ci/run`` on commit 6401096 the M1 and load
terms are 0.008 and 0.009 at 0.1 GHz and 0.03 and 0.04 at 5 GHz at tt, so
the cancellation holds over the band, and the supply power at code 4 is
11.8 mW.

M1 and M2 are drawn with fingers of 3.4 and 4.6 um to keep the input row
short. The unequal finger widths move the mirror ratio, so M2 carries 1.71
times the M1 current on the extraction, against 1.61 when both had 2 um
fingers. The trim takes up the gain, and the noise terms above show that the
cancelling ratio still holds.
