Kasplen tone bench
.include benches/fixture.inc
xdut rfin rfout ibias trim2 trim1 trim0 pd vdd 0 kasplen
* -40 dBm available at 1 GHz
vs src 0 dc 0 ac 1 sin(0 6.325m 1e9)
rs src blk 50
cblk blk rfin 1n
cmix rfout 0 250f
rmix rfout 0 2k
.include benches/trim_search.inc
.control
set wr_singlescale
set wr_vecnames
tran 2p 12n 0 2p
wrdata tone.dat v(rfin) v(rfout)
.endc
.end
