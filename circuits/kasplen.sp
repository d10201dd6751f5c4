* Kasplen resistive-feedback noise-cancelling LNA core
.subckt kasplen RFIN RFOUT IBIAS TRIM2 TRIM1 TRIM0 PD VDD VSS

* MATCHING STAGE
* M1 at 35 uA/um (gm/ID 8.5, 30 mS at code 4): Rin near 50 ohm at tt with Rf, so that the rise
* at slow_hot stays inside S11; minimum length for Cin. 30 fingers of 3.4 um keep the drawn
* input row short.
XM1 X RFIN VSS VSS sg13_lv_nmos w=102u l=0.13u ng=30
* Rf 148 ohm: cancelling ratio 1 + Rf/Rs of 4.0, and a low X node resistance for the 5 GHz gain
XRF X RFIN VSS rsil w=1u l=20.1u

* TRIMMED LOAD
* Segments of 8, 1, 2 and 4 units give I1 = (8 + code) units of 0.29 mA, -30% to +30% about
* 11.5 units. A unit is 3 fingers of 3.35 um at L = 0.22 um, 3 times MPREF: VSG 0.8 V keeps
* the widths and the X capacitance small, and the load noise cancels with that of M1. The wide
* fingers keep the drawn load row and its X wiring short.
XML0 X VBP VDD VDD sg13_lv_pmos w=80.4u l=0.22u ng=24
XML1 X G0 VDD VDD sg13_lv_pmos w=10.05u l=0.22u ng=3
XML2 X G1 VDD VDD sg13_lv_pmos w=20.1u l=0.22u ng=6
XML4 X G2 VDD VDD sg13_lv_pmos w=40.2u l=0.22u ng=12

* REFERENCE AND VBP FILTER
* 100 uA from IBIAS through the power-down switch; the 44 kohm and 1.9 pF corner at 1.8 MHz
* keeps reference noise off X. MPREF is one finger of the load array.
XMPREF DREF DREF VDD VDD sg13_lv_pmos w=3.35u l=0.22u ng=1
XRV DREF VBP VSS rhigh w=0.5u l=15u
XCV VDD VBP cap_cmim w=36u l=36u

* TRIM SWITCHES
* A pin at VDD passes VBP to its load segment; a pin at VSS pulls the segment gate to VDD.
* The pins and gates are static, so the inverters are near minimum size. The series switches
* are 8 um, because their channel noise reaches the segment gates below about 1 GHz.
XMI0N T0B TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI0P T0B TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS0N VBP TRIM0 G0 VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMS0P VBP T0B G0 VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMU0 G0 TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMI1N T1B TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI1P T1B TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS1N VBP TRIM1 G1 VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMS1P VBP T1B G1 VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMU1 G1 TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMI2N T2B TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMI2P T2B TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMS2N VBP TRIM2 G2 VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMS2P VBP T2B G2 VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMU2 G2 TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* AUXILIARY PATH
* M2 shares the gate voltage and length of M1: 6.0 mA and 53 mS at code 4, 1.7 times I1
* because its drain sits 0.23 V lower. 40 fingers of 4.6 um, interleaved with M1.
XM2 OUT RFIN VSS VSS sg13_lv_nmos w=184u l=0.13u ng=40

* FOLLOWER
* Cc 2 pF and Rb 100 kohm put the follower high-pass corner at 0.8 MHz
XCC X G3 cap_cmim w=36u l=36u
XRB PDB G3 VSS rhigh w=0.5u l=33.7u
* M3 at 2.6 mA and 16.6 mS, so (gm2 + gm of the bleed) / gm3 is 4.3 against 1 + Rf/Rs of 4.0
XM3 VDD G3 OUT VSS sg13_lv_nmos w=38u l=0.13u ng=19

* BLEED
* The 26 um base segment and the trimmed ones carry most of the M2 current so that M3 stays at
* low current. Their gates sit at the low-passed output through 100 kohm, so they share VGS with
* M3 and the split holds over process and temperature. The 1.8 pF from RFIN drives the gates at
* RF, so their 19 mS add to those of M2. The 100 kohm against the 1.8 pF and the gates settles
* VB within 1.5 us of power-up at slow_cold.
XMB0 OUT VB SB3 VDD sg13_lv_pmos w=26u l=0.13u ng=13
XRVB OUT VB VSS rhigh w=0.5u l=34u
XCVB RFIN VB cap_cmim w=35u l=35u

* BLEED TRIM
* Segments of 1, 2 and 4 units of 14 um follow the load bits, so most of the current that a code
* adds to M2 goes to the bleed and the gain rises with the code. The source switches drop about
* 20 mV at their segment current. MW1 and MW2 take 4.04 um fingers to keep the bleed row short.
XMB1 OUT VB SB0 VDD sg13_lv_pmos w=14u l=0.13u ng=7
XMB2 OUT VB SB1 VDD sg13_lv_pmos w=28u l=0.13u ng=14
XMB4 OUT VB SB2 VDD sg13_lv_pmos w=56u l=0.13u ng=28
XMW0 SB0 W0 VDD VDD sg13_lv_pmos w=46.46u l=0.13u ng=23
XMW1 SB1 W1 VDD VDD sg13_lv_pmos w=92.92u l=0.13u ng=23
XMW2 SB2 W2 VDD VDD sg13_lv_pmos w=185.84u l=0.13u ng=46

* POWER-DOWN
* PD at VDD opens every static path. PDB, its complement, feeds the top of Rb, which carries no
* DC current, so G3 and M3 fall to VSS with it. The inverters are the trim inverters' size, since
* PD is a static enable and they drive only gates and Rb.
XMIPN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIPP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u
* PDI, PD buffered, drives the large MW3 gate from the macro's own rails. Driven from the pin,
* that gate put noise on PD into MB0's source, -47 dB to RFOUT at 1 GHz.
XMIIN PDI PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIIP PDI PDB VDD VDD sg13_lv_pmos w=1u l=0.13u
* The reference switch sits outside the diode, so its drop does not move the mirror. An NMOS has
* about 0.8 V of drive where a PMOS would have only the 0.30 to 0.50 V of the node. At 41.4 um
* it drops 4 mV at 100 uA at the slow corners, where the bench sink's compliance is 0.29 V.
XMSR DREF PDB IBIAS VSS sg13_lv_nmos w=41.4u l=0.13u ng=9
* In power-down the diode node, VBP and the load gates go to VDD, and IBIAS is held at VSS.
* Minimum devices: the pull-up charges only DREF and, through RV, the VBP filter, and the hold
* carries no current once MSR is open.
XMUR DREF PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMDI IBIAS PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* MB0's source switch. At twice the width per segment width of the trimmed segments' switches
* it drops 14 mV at MB0's 1 mA, and its degeneration costs 0.05 to 0.16 dB of gain at 1 GHz,
* the most at code 0; half the width cost 0.12 dB at the trimmed code.
XMW3 SB3 PDI VDD VDD sg13_lv_pmos w=177.76u l=0.13u ng=44
* The trimmed bleed switches take NAND(TRIMn, PDB), so a trim pin at VDD does not hold its
* segment on in power-down. Static gates, near minimum size; the series NMOS are 1 um.
XMN0A W0 TRIM0 N0 VSS sg13_lv_nmos w=1u l=0.13u
XMN0B N0 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP0A W0 TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMP0B W0 PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN1A W1 TRIM1 N1 VSS sg13_lv_nmos w=1u l=0.13u
XMN1B N1 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP1A W1 TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMP1B W1 PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMN2A W2 TRIM2 N2 VSS sg13_lv_nmos w=1u l=0.13u
XMN2B N2 PDB VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP2A W2 TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMP2B W2 PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT
* 7 ohm in series keeps mu at 1.15 or more up to 20 GHz with 50-ohm ports on the extraction, where no resistor
* gave 1.02 at fast_cold on the schematic; its noise term is 0.11 at 5 GHz at slow_hot
XRO OUT RFOUT VSS rsil w=4u l=3u

.ends kasplen
