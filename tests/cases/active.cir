* kasplen test case: resistive two-port with a VCCS (S21 != S12, S11 != S22), written to active.s2p
* Y11 = 1/100 + 1/1000, Y12 = -1/1000, Y21 = 0.04 - 1/1000, Y22 = 1/200 + 1/1000 (siemens)
VP1 in 0 dc 0 ac 1 portnum 1 z0 50
VP2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in 0 100
R3 in out 1k
G1 out 0 in 0 0.04
R2 out 0 200
.csparam Rbase=50
.control
sp lin 21 1e7 2e10
wrs2p active.s2p
.endc
.end
