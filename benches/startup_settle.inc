* START-UP
* Supply, pins and reference ramp from zero with no input, and the time from the supply at 90%
* until every node of settle_nodes has settled is read.
.control

* RAMP FROM ZERO
* Supply, pins and reference rise in 100 ns with no input, at the code that the search chose
alterparam ramp = 1
reset
tran 1n 10u 0 2n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(vdd) v(rfin) v(rfout)

.endc
.include benches/settle.inc
.control

* SUPPLY AT 90%
let vdd_end = v(vdd)[last]
let below = v(vdd) lt 0.9*vdd_end
let before = vecmax(index*below)
let vdd_a = v(vdd)[before]
let vdd_b = v(vdd)[before + 1]
let t90 = time[before] + (0.9*vdd_end - vdd_a)*(time[before + 1] - time[before])/(vdd_b - vdd_a)

let settle_time = (settled - t90)*1e6

* CHECKS
* Every node starts at 0 V, so each must leave its band after t = 0.
if before < 1
  echo "error: startup: the supply never reaches 90% of its final value"
  quit 1
end
if settle_low < 1
  echo "error: startup: a node of $settle_nodes never leaves its 10 mV band"
  quit 1
end
echo "settle_us = $&settle_time"
.endc
