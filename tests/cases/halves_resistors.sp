* Each half of kasplen_diff replaced by a 50-ohm resistor, with noiseless buffers to the outputs
.subckt kasplen_diff RFINP RFINN RFOUTP RFOUTN IBIAS TRIM2 TRIM1 TRIM0 PD VDD VSS
rhalfp RFINP VSS 50
rhalfn RFINN VSS 50
ebufp RFOUTP VSS RFINP VSS 1
ebufn RFOUTN VSS RFINN VSS 1
.ends kasplen_diff
