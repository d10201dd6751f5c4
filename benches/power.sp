Kasplen power bench
.include benches/fixture.inc
vmeter vdd vdd_macro 0
xdut rfin rfout ibias trim2 trim1 trim0 pd vdd_macro 0 kasplen
vs src 0 dc 0 ac 1
rs src blk 50
cblk blk rfin 1n
cmix rfout 0 250f
rmix rfout 0 2k
.control
set num_threads=1

* MID CODE
alterparam ramp = 1
reset
tran 1n 3u 0 2n
let supply_mw = i(vmeter)*v(vdd)*1e3
let supply_ma = i(vmeter)*1e3
meas tran power_mw avg supply_mw from=2.5u to=3u
meas tran idd_ma avg supply_ma from=2.5u to=3u
.endc
.include benches/trim_search.inc
.control

* TRIMMED CODE
alterparam ramp = 1
reset
tran 1n 3u 0 2n
let supply_mw = i(vmeter)*v(vdd)*1e3
let supply_ma = i(vmeter)*1e3
meas tran power_trimmed_mw avg supply_mw from=2.5u to=3u
meas tran idd_trimmed_ma avg supply_ma from=2.5u to=3u
.endc
.end
