* Ideal inverting halves of kasplen_diff with 50-ohm inputs, the P half's gain 2% above the N half's,
* and a supply gain of 0.10 and 0.11 to the outputs
.subckt kasplen_diff RFINP RFINN RFOUTP RFOUTN IBIAS TRIM2 TRIM1 TRIM0 PD VDD VSS
rhalfp RFINP VSS 50
rhalfn RFINN VSS 50
bhalfp RFOUTP VSS v = -4.59*v(RFINP, VSS) + 0.11*v(VDD, VSS)
bhalfn RFOUTN VSS v = -4.5*v(RFINN, VSS) + 0.10*v(VDD, VSS)
.ends kasplen_diff
