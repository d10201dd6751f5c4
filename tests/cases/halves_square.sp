* Ideal halves of kasplen_diff with 50-ohm inputs, each of the form half_a1 x + half_a2 x^2, the
* coefficients set by the deck
.subckt kasplen_diff RFINP RFINN RFOUTP RFOUTN IBIAS TRIM2 TRIM1 TRIM0 PD VDD VSS
rhalfp RFINP VSS 50
rhalfn RFINN VSS 50
bhalfp RFOUTP VSS v = {half_a1}*v(RFINP, VSS) + {half_a2}*v(RFINP, VSS)*v(RFINP, VSS)
bhalfn RFOUTN VSS v = {half_a1}*v(RFINN, VSS) + {half_a2}*v(RFINN, VSS)*v(RFINN, VSS)
.ends kasplen_diff
