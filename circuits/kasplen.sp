* Kasplen resistive-feedback noise-cancelling LNA core
.subckt kasplen RFIN RFOUT IBIAS TRIM2 TRIM1 TRIM0 VDD VSS

* MATCHING STAGE
* M1 at 28 uA/um (gm/ID 9.2, 28 mS at code 4): Rin near 50 ohm at tt with Rf, so that the rise
* at slow_hot stays inside S11; minimum length for Cin
XM1 X RFIN VSS VSS sg13_lv_nmos w=110u l=0.13u ng=55
* Rf 159 ohm: cancelling ratio 1 + Rf/Rs of 4.2, and a low X node resistance for the 5 GHz gain
XRF X RFIN VSS rsil w=1u l=21.7u

* TRIMMED LOAD
* Segments of 8, 1, 2 and 4 units give I1 = (8 + code) units of 0.26 mA, -30% to +30% about
* 11.5 units. A unit is 14 fingers of 0.67 um at L = 0.25 um, 2.8 times MPREF: VSG 0.8 V keeps
* the widths and the X capacitance small, and the load noise cancels with that of M1.
XML0 X VBP VDD VDD sg13_lv_pmos w=75.04u l=0.25u ng=112
XML1 X G0 VDD VDD sg13_lv_pmos w=9.38u l=0.25u ng=14
XML2 X G1 VDD VDD sg13_lv_pmos w=18.76u l=0.25u ng=28
XML4 X G2 VDD VDD sg13_lv_pmos w=37.52u l=0.25u ng=56

* REFERENCE AND VBP FILTER
* 100 uA from IBIAS; the 44 kohm and 1.9 pF corner at 1.8 MHz keeps reference noise off X
XMPREF IBIAS IBIAS VDD VDD sg13_lv_pmos w=3.35u l=0.25u ng=5
XRV IBIAS VBP VSS rhigh w=0.5u l=15u
XCV VDD VBP cap_cmim w=36u l=36u

* TRIM SWITCHES
* A pin at VDD passes VBP to its load segment; a pin at VSS pulls the segment gate to VDD.
* The pins and gates are static, so the switches and inverters are near minimum size.
XMI0N T0B TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI0P T0B TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS0N VBP TRIM0 G0 VSS sg13_lv_nmos w=1u l=0.13u
XMS0P VBP T0B G0 VDD sg13_lv_pmos w=1u l=0.13u
XMU0 G0 TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMI1N T1B TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI1P T1B TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS1N VBP TRIM1 G1 VSS sg13_lv_nmos w=1u l=0.13u
XMS1P VBP T1B G1 VDD sg13_lv_pmos w=1u l=0.13u
XMU1 G1 TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMI2N T2B TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI2P T2B TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS2N VBP TRIM2 G2 VSS sg13_lv_nmos w=1u l=0.13u
XMS2P VBP T2B G2 VDD sg13_lv_pmos w=1u l=0.13u
XMU2 G2 TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* AUXILIARY PATH
* M2 shares the gate voltage and length of M1: 4.9 mA and 46 mS at code 4, 1.6 times I1
* because its drain sits 0.17 V lower
XM2 OUT RFIN VSS VSS sg13_lv_nmos w=190u l=0.13u ng=95

* FOLLOWER
* Cc 2 pF and Rb 100 kohm put the follower high-pass corner at 0.8 MHz
XCC X G3 cap_cmim w=36u l=36u
XRB VDD G3 VSS rhigh w=0.5u l=33.7u
* M3 at 1.8 mA and 13.5 mS, so (gm2 + gm of the bleed) / gm3 is 4.8 against 1 + Rf/Rs of 4.2
XM3 VDD G3 OUT VSS sg13_lv_nmos w=38u l=0.13u ng=19

* BLEED
* The 30 um base segment and the trimmed ones carry most of the M2 current so that M3 stays at
* low current. Their gates sit at the low-passed output through 200 kohm, so they share VGS with
* M3 and the split holds over process and temperature. The 1.8 pF from RFIN drives the gates at
* RF, so their 19 mS add to those of M2.
XMB0 OUT VB VDD VDD sg13_lv_pmos w=30u l=0.13u ng=15
XRVB OUT VB VSS rhigh w=0.5u l=68u
XCVB RFIN VB cap_cmim w=35u l=35u

* BLEED TRIM
* Segments of 1, 2 and 4 units of 16 um follow the load bits, so most of the current that a code
* adds to M2 goes to the bleed: from code 0 to 7 the M2 current goes from 3.2 to 6.1 mA and that
* of M3 from 2.2 to 1.7 mA, and the gain rises with the code. The source switches drop 20 mV at
* their segment current.
XMB1 OUT VB SB0 VDD sg13_lv_pmos w=16u l=0.13u ng=8
XMB2 OUT VB SB1 VDD sg13_lv_pmos w=32u l=0.13u ng=16
XMB4 OUT VB SB2 VDD sg13_lv_pmos w=64u l=0.13u ng=32
XMW0 SB0 T0B VDD VDD sg13_lv_pmos w=52.6u l=0.13u ng=26
XMW1 SB1 T1B VDD VDD sg13_lv_pmos w=105.2u l=0.13u ng=52
XMW2 SB2 T2B VDD VDD sg13_lv_pmos w=210.4u l=0.13u ng=105

* OUTPUT
* 12 ohm in series keeps K and mu above 1 up to 20 GHz with 50-ohm ports; with the mixer
* load its pole is near 50 GHz
XRO OUT RFOUT VSS rsil w=4u l=5.7u

* WIRE LOADS
* Estimates until the core is drawn and extracted
CWI RFIN VSS 20f
CWX X VSS 15f
CWG G3 VSS 15f
CWO OUT VSS 20f
.ends kasplen
