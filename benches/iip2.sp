Kasplen IIP2 bench
.include benches/fixture.inc
xdut rfin rfout ibias trim2 trim1 trim0 pd vdd 0 kasplen
rs src blk 50
cblk blk rfin 1n
cmix rfout 0 250f
rmix rfout 0 2k
.include benches/trim_search.inc
.param tone_dbm=-30
.include benches/two_tone.inc
.end
