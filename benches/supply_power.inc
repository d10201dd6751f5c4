* SUPPLY POWER
* At mid code 4 and at the code that benches/trim_search.inc chose, each read over the last
* 0.5 us of a transient that ramps from zero, through vmeter in the macro's supply.
.control

* MID CODE
alterparam code = 4
alterparam ramp = 1
reset
tran 1n 3u 0 2n
let supply_mw = i(vmeter)*v(vdd)*1e3
let supply_ma = i(vmeter)*1e3
meas tran power_mw avg supply_mw from=2.5u to=3u
meas tran idd_ma avg supply_ma from=2.5u to=3u

* TRIMMED CODE
alterparam code = $trim_best
reset
tran 1n 3u 0 2n
let supply_mw = i(vmeter)*v(vdd)*1e3
let supply_ma = i(vmeter)*1e3
meas tran power_trimmed_mw avg supply_mw from=2.5u to=3u
meas tran idd_trimmed_ma avg supply_ma from=2.5u to=3u
.endc
