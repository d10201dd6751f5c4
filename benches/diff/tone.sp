Kasplen differential tone bench
.include benches/diff/fixture.inc
* -40 dBm available at 1 GHz from the source before the balun
vs src 0 dc 0 ac 1 sin(0 6.325m 1e9)
.include benches/trim_search.inc
.control
set wr_singlescale
set wr_vecnames
tran 2p 12n 0 2p
wrdata tone.dat v(rfin) v(rfout) v(rfoutp) v(rfoutn)
.endc
.end
