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

* FINAL VALUES
* The final value of each node is its last point at 10 us. Over the last 2 us neither node may
* move by more than 1 mV, so that the run is known to be long enough to show it.
let points = length(time)
let last = points - 1
let index = vector(points)
let rfin_end = v(rfin)[last]
let rfout_end = v(rfout)[last]
let vdd_end = v(vdd)[last]
let tail = time ge 8u
let rfin_drift = vecmax(abs(v(rfin) - rfin_end)*tail)
let rfout_drift = vecmax(abs(v(rfout) - rfout_end)*tail)

* SUPPLY AT 90%
let below = v(vdd) lt 0.9*vdd_end
let before = vecmax(index*below)
let vdd_a = v(vdd)[before]
let vdd_b = v(vdd)[before + 1]
let t90 = time[before] + (0.9*vdd_end - vdd_a)*(time[before + 1] - time[before])/(vdd_b - vdd_a)

* LAST EXIT FROM THE 10 MV BAND
* Each node's last point outside the band, and the crossing into it interpolated from there
let rfin_away = abs(v(rfin) - rfin_end)
let rfin_last = vecmax(index*(rfin_away gt 0.01))
let rfin_a = rfin_away[rfin_last]
let rfin_b = rfin_away[rfin_last + 1]
let rfin_settled = time[rfin_last] + (rfin_a - 0.01)*(time[rfin_last + 1] - time[rfin_last])/(rfin_a - rfin_b)
let rfout_away = abs(v(rfout) - rfout_end)
let rfout_last = vecmax(index*(rfout_away gt 0.01))
let rfout_a = rfout_away[rfout_last]
let rfout_b = rfout_away[rfout_last + 1]
let rfout_settled = time[rfout_last] + (rfout_a - 0.01)*(time[rfout_last + 1] - time[rfout_last])/(rfout_a - rfout_b)
let settled = rfin_settled
if rfout_settled > rfin_settled
  let settled = rfout_settled
end
let settle_time = (settled - t90)*1e6
let rfin_us = (rfin_settled - t90)*1e6
let rfout_us = (rfout_settled - t90)*1e6
echo "startup_rfin_us $&rfin_us"
echo "startup_rfout_us $&rfout_us"
echo "startup_drift_v $&rfin_drift $&rfout_drift"

* CHECKS
* Both nodes start at 0 V, so each must leave the band after t = 0. A node that still moves over
* the last 2 us means that the run does not show its final value.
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
if rfin_drift > 1m
  echo "error: startup: RFIN still moves by $&rfin_drift V over the last 2 us"
  quit 1
end
if rfout_drift > 1m
  echo "error: startup: RFOUT still moves by $&rfout_drift V over the last 2 us"
  quit 1
end
echo "settle_us = $&settle_time"
.endc
.end
