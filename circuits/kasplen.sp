* Kasplen resistive-feedback noise-cancelling LNA core
.subckt kasplen RFIN RFOUT IBIAS TRIM2 TRIM1 TRIM0 VDD VSS

* MATCHING STAGE
* M1 at 50 A/m (gm/ID near 8) sets 1/gm1 near the source resistance; minimum length for Cin
XM1 X RFIN VSS VSS sg13_lv_nmos w=50u l=0.13u ng=25
* Rf 222 ohm sets Rin with RL1 and the cancelling ratio 1 + Rf/Rs of 5.4
XRF X RFIN VSS rsil w=1u l=32.3u

* TRIMMED LOAD
* Segments of 8, 1, 2 and 4 units give I1 = (8 + code) units, -30% to +30% about 11.5 units.
* A unit is 14 fingers of 0.55 um at L = 0.26 um, 2.8 times the MPREF density: Vdsat stays
* under the 0.4 V that the load has at slow_cold, and Cdb plus Cgd at X stay small.
XML0 X VBP VDD VDD sg13_lv_pmos w=56.64u l=0.178u ng=96
XML1 X G0 VDD VDD sg13_lv_pmos w=7.08u l=0.178u ng=12
XML2 X G1 VDD VDD sg13_lv_pmos w=14.16u l=0.178u ng=24
XML4 X G2 VDD VDD sg13_lv_pmos w=28.32u l=0.178u ng=48

* REFERENCE AND VBP FILTER
* 100 uA from IBIAS; the 44 kohm and 1.9 pF corner at 1.8 MHz keeps reference noise off X
XMPREF IBIAS IBIAS VDD VDD sg13_lv_pmos w=2.95u l=0.178u ng=5
XRV IBIAS VBP VSS rhigh w=0.5u l=15u
XCV VDD VBP cap_cmim w=36u l=36u

* TRIM SWITCHES
* A pin at VDD passes VBP to its segment; a pin at VSS pulls the segment gate to VDD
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
* M2 shares the gate voltage and length of M1, so it carries W2/W1 = 2.1 times the load current
XM2 OUT RFIN VSS VSS sg13_lv_nmos w=118u l=0.13u ng=59

* FOLLOWER
* Cc 2 pF and Rb 100 kohm put the follower high-pass corner at 0.8 MHz
XCC X G3 cap_cmim w=36u l=36u
XRB VDD G3 VSS rhigh w=0.5u l=33.7u
* M3 at 2 mA gives gm3 near 17 mS, so (gm2 + gmb)/gm3 is close to 1 + Rf/Rs
XM3 VDD G3 OUT VSS sg13_lv_nmos w=28u l=0.13u ng=14

* BLEED
* The bleed carries most of the M2 current so that M3 stays at low current. Its gate sits at the
* low-passed output through 200 kohm, so it shares VGS with M3 and the split holds over process
* and temperature. The 2.1 pF from RFIN drives its gate at RF, so it adds its gm to M2.
XMB0 OUT VB VDD VDD sg13_lv_pmos w=44u l=0.13u ng=22
XRVB OUT VB VSS rhigh w=0.5u l=68u
XCVB RFIN VB cap_cmim w=37.7u l=37.7u

* BLEED TRIM
* Segments of 1, 2 and 4 units follow the load bits, so the added M2 current goes to the bleed
* and M3 keeps its current; the gain then rises with the code. The source switches drop
* about 40 mV at their segment current.
XMB1 OUT VB SB0 VDD sg13_lv_pmos w=14u l=0.13u ng=7
XMB2 OUT VB SB1 VDD sg13_lv_pmos w=28u l=0.13u ng=14
XMB4 OUT VB SB2 VDD sg13_lv_pmos w=56u l=0.13u ng=28
XMW0 SB0 T0B VDD VDD sg13_lv_pmos w=23.7u l=0.13u ng=11
XMW1 SB1 T1B VDD VDD sg13_lv_pmos w=47.4u l=0.13u ng=23
XMW2 SB2 T2B VDD VDD sg13_lv_pmos w=94.8u l=0.13u ng=47

* OUTPUT
* 12 ohm in series keeps K and mu above 1 up to 20 GHz with 50-ohm ports; with the mixer
* load its pole is near 50 GHz
XRO OUT RFOUT VSS rsil w=4u l=6u

* WIRE LOADS
* Estimates until the core is drawn and extracted
CWI RFIN VSS 20f
CWX X VSS 15f
CWG G3 VSS 15f
CWO OUT VSS 20f
.ends kasplen
