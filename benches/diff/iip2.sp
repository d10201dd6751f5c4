Kasplen differential IIP2 bench
.include benches/diff/fixture.inc
.include benches/trim_search.inc
.param tone_dbm=-25
.include benches/two_tone.inc
.end
