Kasplen differential sp bench
.include benches/diff/fixture.inc

* MACRO BETWEEN FOUR 50-OHM PORTS
* Ports 1 to 4 are RFINP, RFINN, RFOUTP and RFOUTN. The balun's copy above finds the trim code,
* with the mixer load that the ports would replace, and this copy has its own reference.
xport p1 p2 p3 p4 ibias_port trim2 trim1 trim0 pd vdd 0 kasplen_diff
iref_port vdd nref_port {iref}
xmref_port nref_port nref_port 0 0 sg13_lv_nmos w=64u l=2u ng=16
xmout_port ibias_port nref_port 0 0 sg13_lv_nmos w=64u l=2u ng=16
xmout2_port ibias_port nref_port 0 0 sg13_lv_nmos w=64u l=2u ng=16
vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
cb1 port1 p1 1n
vp2 port2 0 dc 0 ac 0 portnum 2 z0 50
cb2 port2 p2 1n
vp3 port3 0 dc 0 ac 0 portnum 3 z0 50
cb3 p3 port3 1n
vp4 port4 0 dc 0 ac 0 portnum 4 z0 50
cb4 p4 port4 1n
vs src 0 dc 0 ac 1
.include benches/trim_search.inc
.control
sp dec 40 1e7 2.1e10
set wr_singlescale
set wr_vecnames
wrdata sparams.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
