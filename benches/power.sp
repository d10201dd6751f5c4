Kasplen power bench
.include benches/fixture.inc
vmeter vdd vdd_macro 0
xdut rfin rfout ibias trim2 trim1 trim0 pd vdd_macro 0 kasplen
vs src 0 dc 0 ac 1
rs src blk 50
cblk blk rfin 1n
cmix rfout 0 250f
rmix rfout 0 2k
.include benches/trim_search.inc
.include benches/supply_power.inc
.end
