Kasplen differential balance bench
.include benches/diff/fixture.inc
.include benches/trim_search.inc
.include benches/diff/balance.inc
* The two-tone runs on the same draw after the AC runs, so that the trim search is not repeated.
* Its B source adds nothing to the AC runs, because the tones' envelope is zero at the operating point.
.param tone_dbm=-25
.include benches/two_tone.inc
.end
