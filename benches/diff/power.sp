Kasplen differential power bench
.include benches/diff/fixture.inc
vs src 0 dc 0 ac 1
.include benches/trim_search.inc
.include benches/supply_power.inc
.end
