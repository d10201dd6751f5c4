Kasplen differential start-up bench
.include benches/diff/fixture.inc
vs src 0 dc 0 ac 1
.include benches/trim_search.inc
.include benches/startup_settle.inc
.end
