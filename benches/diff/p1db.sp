Kasplen differential p1db bench
.include benches/diff/fixture.inc
* The balun splits the source's power between the halves, so every level is 3 dB above the core's.
.param level_offset=3
.include benches/stepped_tone.inc
.include benches/trim_search.inc
.include benches/stepped_tone_run.inc
.end
