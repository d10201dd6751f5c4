* kasplen written in the form of the extraction: one device a finger with pre_layout = 0
.subckt kasplen RFIN RFOUT IBIAS TRIM2 TRIM1 TRIM0 PD VDD VSS
X0 X RFIN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06 pre_layout=0
X1 VSS RFIN X VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=3.8e-13 ad=3.8e-13 ps=2.38e-06 pd=2.38e-06 pre_layout=0
X2 X RFIN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06 pre_layout=0
X3 OUT RFIN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06 pre_layout=0
X4 VSS RFIN OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06 pre_layout=0
X5 VDD G3 OUT VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06 pre_layout=0
X6 OUT G3 VDD VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06 pre_layout=0
X7 X VBP VDD VDD sg13_lv_pmos w=0.67u l=0.25u ng=1 as=2.278e-13 ad=1.273e-13 ps=2.02e-06 pd=1.05e-06 pre_layout=0
X8 VDD VBP X VDD sg13_lv_pmos w=0.67u l=0.25u ng=1 as=1.273e-13 ad=2.278e-13 ps=1.05e-06 pd=2.02e-06 pre_layout=0
X9 X G0 VDD VDD sg13_lv_pmos w=0.67u l=0.25u ng=1 as=2.278e-13 ad=2.278e-13 ps=2.02e-06 pd=2.02e-06 pre_layout=0
X10 VDD G1 X VDD sg13_lv_pmos w=0.67u l=0.25u ng=1 as=2.278e-13 ad=2.278e-13 ps=2.02e-06 pd=2.02e-06 pre_layout=0
X11 X G2 VDD VDD sg13_lv_pmos w=0.67u l=0.25u ng=1 as=2.278e-13 ad=2.278e-13 ps=2.02e-06 pd=2.02e-06 pre_layout=0
X12 DREF DREF VDD VDD sg13_lv_pmos w=0.67u l=0.25u ng=1 as=2.278e-13 ad=2.278e-13 ps=2.02e-06 pd=2.02e-06 pre_layout=0
X13 DREF VBP VSS rhigh w=0.5u l=15u
X14 T0B TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X15 VDD TRIM0 T0B VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 pre_layout=0
X16 G0 TRIM0 VBP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 pre_layout=0
X17 VBP T0B G0 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 pre_layout=0
X18 G0 TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X19 T1B TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X20 T1B TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 pre_layout=0
X21 VBP TRIM1 G1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 pre_layout=0
X22 G1 T1B VBP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 pre_layout=0
X23 VDD TRIM1 G1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X24 T2B TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X25 T2B TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 pre_layout=0
X26 VBP TRIM2 G2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 pre_layout=0
X27 VBP T2B G2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 pre_layout=0
X28 G2 TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X29 OUT VB SB3 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06 pre_layout=0
X30 SB3 VB OUT VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=3.8e-13 ad=6.8e-13 ps=2.38e-06 pd=4.68e-06 pre_layout=0
X31 SB0 VB OUT VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 pre_layout=0
X32 OUT VB SB1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 pre_layout=0
X33 OUT VB SB2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 pre_layout=0
X34 SB0 W0 VDD VDD sg13_lv_pmos w=2.02u l=0.13u ng=1 as=6.87e-13 ad=6.87e-13 ps=4.7e-06 pd=4.7e-06 pre_layout=0
X35 VDD W1 SB1 VDD sg13_lv_pmos w=2.02u l=0.13u ng=1 as=6.87e-13 ad=6.87e-13 ps=4.7e-06 pd=4.7e-06 pre_layout=0
X36 SB2 W2 VDD VDD sg13_lv_pmos w=2.02u l=0.13u ng=1 as=6.87e-13 ad=6.87e-13 ps=4.7e-06 pd=4.7e-06 pre_layout=0
X37 X RFIN VSS rsil w=1u l=21.7u
X38 OUT RFOUT VSS rsil w=4u l=5.7u
X39 PDB G3 VSS rhigh w=0.5u l=33.7u
X40 OUT VB VSS rhigh
+ w=0.5u l=68u
X41 X G3 cap_cmim w=36u l=36u
X42 VDD VBP cap_cmim w=36u l=36u
X43 RFIN VB cap_cmim w=35u l=35u
X44 VSS VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 pre_layout=0
X60 SB3 PDI VDD VDD sg13_lv_pmos w=4.04u l=0.13u ng=1 as=1.37e-12 ad=1.37e-12 ps=8.74e-06 pd=8.74e-06 pre_layout=0
X61 VDD PDI SB3 VDD sg13_lv_pmos w=4.04u l=0.13u ng=1 as=1.37e-12 ad=1.37e-12 ps=8.74e-06 pd=8.74e-06 pre_layout=0
X62 PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X63 PDB PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X64 DREF PDB IBIAS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X65 IBIAS PDB DREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X66 DREF PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X67 IBIAS PDI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X68 W0 TRIM0 N0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X69 VSS PDB N0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X70 W0 TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X71 VDD PDB W0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X72 W1 TRIM1 N1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X73 VSS PDB N1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X74 W1 TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X75 VDD PDB W1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X76 W2 TRIM2 N2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X77 VSS PDB N2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X78 W2 TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X79 VDD PDB W2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X80 PDI PDB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 pre_layout=0
X81 VDD PDB PDI VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 pre_layout=0
Cw0 RFIN VSS 21.3f
Cw1 X VSS 12.8f
Cw2 RFIN X 1.94f
Cw3 G3 VSS 9.07f
Cw4 OUT VSS 17.6f
Cw5 VBP VDD 3.12f
Cw6 a_1204_n380# VSS 0.05f
Rfloat0 a_1204_n380# 0 1e15
.ends kasplen
