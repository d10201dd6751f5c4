Kasplen start-up bench
.include benches/fixture.inc
xdut rfin rfout ibias trim2 trim1 trim0 pd vdd 0 kasplen
vs src 0 dc 0 ac 1
rs src blk 50
cblk blk rfin 1n
cmix rfout 0 250f
rmix rfout 0 2k
.include benches/trim_search.inc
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
let rfin_us = (rfin_settled - t90)*1e6
let rfout_us = (rfout_settled - t90)*1e6
echo "startup_rfin_us $&rfin_us"
echo "startup_rfout_us $&rfout_us"

* CHECKS
* Both nodes start at 0 V, so each must leave the band after t = 0.
if before < 1
  echo "error: startup: the supply never reaches 90% of its final value"
  quit 1
end
if rfin_last < 1
  echo "error: startup: RFIN never leaves the 10 mV band"
  quit 1
end
if rfout_last < 1
  echo "error: startup: RFOUT never leaves the 10 mV band"
  quit 1
end
echo "settle_us = $&settle_time"
.endc
.end
