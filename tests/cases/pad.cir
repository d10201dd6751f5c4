* kasplen test case: resistive pi pad, written to pad.s2p (ngspice 45: ngspice -b pad.cir)
* R1 shunt at port 1, R2 series, R3 shunt at port 2; z0 = 50 ohm.
* Hand answer: S11 = -1/37, S21 = S12 = 16/37, S22 = 3/37, K = 2.75, mu = 3.8, mu' = 5.
VP1 in 0 dc 0 ac 1 portnum 1 z0 50
VP2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in 0 100
R2 in out 50
R3 out 0 200
.csparam Rbase=50
.control
sp lin 21 1e7 2e10
wrs2p pad.s2p
.endc
.end
