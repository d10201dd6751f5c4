* Kasplen differential LNA: two released cores as the P and N halves
* The balun is a board part before RFINP and RFINN. Each half sees 50 ohm, half of the balun's
* 100-ohm differential port, so each keeps the core's match, gain, noise cancelling and stability.
.subckt kasplen_diff RFINP RFINN RFOUTP RFOUTN IBIAS TRIM2 TRIM1 TRIM0 PD VDD VSS

* HALVES
* The released core, unchanged. RFOUTP belongs to the half driven from RFINP.
* The IBIAS pins are joined: the port sinks 200 uA, and each MPREF diode takes its share, so
* the split follows the halves' mismatch (the balance rows read it).
* No crossing capacitors between the halves: at 5 GHz the half's gain lags by about 50 degrees,
* and a capacitor from RFINP to RFOUTN would put a negative conductance on each input.
XP RFINP RFOUTP IBIAS TRIM2 TRIM1 TRIM0 PD VDD VSS kasplen
XN RFINN RFOUTN IBIAS TRIM2 TRIM1 TRIM0 PD VDD VSS kasplen

.ends kasplen_diff
