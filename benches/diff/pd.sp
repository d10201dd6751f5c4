Kasplen differential power-down bench
.include benches/diff/fixture.inc
vs src 0 dc 0 ac 1
.include benches/trim_search.inc
.include benches/power_down.inc
.end
