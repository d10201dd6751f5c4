Kasplen differential IIP2 bench
.include benches/diff/fixture.inc
.include benches/trim_search.inc
.include benches/two_tone.inc
.end
