* kasplen, extracted by Magic
.subckt kasplen RFIN RFOUT IBIAS TRIM2 TRIM1 TRIM0 PD VDD VSS
X0 X RFIN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.38e-06 pre_layout=0
X1 VSS RFIN X VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=3.8e-13 ad=3.8e-13 ps=2.38e-06 pd=2.38e-06 pre_layout=0
X2 OUT RFIN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=3.8e-13 ps=4.68e-06 pd=2.3
