Kasplen p1db bench
.include benches/fixture.inc
xdut rfin rfout ibias trim2 trim1 trim0 pd vdd 0 kasplen
.param level_offset=0
.include benches/stepped_tone.inc
rs src blk 50
cblk blk rfin 1n
cmix rfout 0 250f
rmix rfout 0 2k
.include benches/trim_search.inc
.include benches/stepped_tone_run.inc
.end
