Kasplen sp bench
.include benches/fixture.inc

* MACRO BETWEEN 50-OHM PORTS
xdut p1in p2out ibias trim2 trim1 trim0 pd vdd 0 kasplen
vp1 port1 0 dc 0 ac 1 portnum 1 z0 50
cb1 port1 p1in 1n
vp2 port2 0 dc 0 ac 0 portnum 2 z0 50
cb2 p2out port2 1n

* SEARCH COPY WITH THE MIXER LOAD
* The ports would lower the follower gain, so the trim code is found on this copy instead.
* It has its own reference, so nothing but the ideal supply and pins joins it to the macro.
xsearch rfin rfout ibias_search trim2 trim1 trim0 pd vdd 0 kasplen
iref_search vdd nref_search {iref}
xmref_search nref_search nref_search 0 0 sg13_lv_nmos w=64u l=2u ng=16
xmout_search ibias_search nref_search 0 0 sg13_lv_nmos w=64u l=2u ng=16
vs src 0 dc 0 ac 1
rs src blk 50
cblk blk rfin 1n
cmix rfout 0 250f
rmix rfout 0 2k
.csparam Rbase=50
.include benches/trim_search.inc
.control
sp dec 40 1e7 2.1e10
wrs2p kasplen.s2p
.endc
.end
