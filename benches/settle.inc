* SETTLING OF RFIN AND RFOUT
* Read after a transient. The final value of each node is its last point, and over the last 2 us
* neither node may move by more than 1 mV, so that the run is known to be long enough to show it.
* Each node's last point outside the 10 mV band is found, and the crossing into the band is
* interpolated from there: rfin_settled, rfout_settled and the later of the two, settled.
.control
let points = length(time)
let last = points - 1
let index = vector(points)
let tail = time ge (time[last] - 2u)

let rfin_end = v(rfin)[last]
let rfin_drift = vecmax(abs(v(rfin) - rfin_end)*tail)
let rfin_away = abs(v(rfin) - rfin_end)
let rfin_last = vecmax(index*(rfin_away gt 0.01))
let rfin_a = rfin_away[rfin_last]
let rfin_b = rfin_away[rfin_last + 1]
let rfin_settled = time[rfin_last] + (rfin_a - 0.01)*(time[rfin_last + 1] - time[rfin_last])/(rfin_a - rfin_b)

let rfout_end = v(rfout)[last]
let rfout_drift = vecmax(abs(v(rfout) - rfout_end)*tail)
let rfout_away = abs(v(rfout) - rfout_end)
let rfout_last = vecmax(index*(rfout_away gt 0.01))
let rfout_a = rfout_away[rfout_last]
let rfout_b = rfout_away[rfout_last + 1]
let rfout_settled = time[rfout_last] + (rfout_a - 0.01)*(time[rfout_last + 1] - time[rfout_last])/(rfout_a - rfout_b)

let settled = rfin_settled
if rfout_settled > rfin_settled
  let settled = rfout_settled
end
echo "settle_drift_v $&rfin_drift $&rfout_drift"
if rfin_drift > 1m
  echo "error: RFIN still moves by $&rfin_drift V over the last 2 us"
  quit 1
end
if rfout_drift > 1m
  echo "error: RFOUT still moves by $&rfout_drift V over the last 2 us"
  quit 1
end
.endc
