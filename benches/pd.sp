Kasplen power-down bench
.include benches/fixture.inc
vmeter vdd vdd_macro 0
xdut rfin rfout ibias trim2 trim1 trim0 pd vdd_macro 0 kasplen
vs src 0 dc 0 ac 1
rs src blk 50
cblk blk rfin 1n
cmix rfout 0 250f
rmix rfout 0 2k
.include benches/trim_search.inc
.control

* ON, OFF, ON
* The macro starts on from its operating point at the trimmed code. PD rises at 0.2 us and falls
* at 10.2 us, each edge 1 ns long, with the bench's sink and the mixer load attached and no
* input. The supply current into the macro's VDD pin is read over the last microsecond of
* power-down.
alterparam pd_up = 0.2u
alterparam pd_down = 10.2u
reset
tran 1n 20.2u 0 2n
set wr_singlescale
set wr_vecnames
wrdata pd.dat v(pd) v(rfin) v(rfout) i(vmeter)
let idd_ua = i(vmeter)*1e6
meas tran pd_early_ua avg idd_ua from=8.2u to=9.2u
meas tran pd_late_ua avg idd_ua from=9.2u to=10.2u
meas tran on_before_ua avg idd_ua from=0.1u to=0.2u
meas tran on_after_ua avg idd_ua from=19.2u to=20.2u

.endc
.include benches/settle.inc
.control

* PD FALLING THROUGH HALF THE SUPPLY
let vdd_end = v(vdd)[last]
let high = (v(pd) gt 0.5*vdd_end)*(time lt 15u)
let before = vecmax(index*high)
let pd_a = v(pd)[before]
let pd_b = v(pd)[before + 1]
let t50 = time[before] + (pd_a - 0.5*vdd_end)*(time[before + 1] - time[before])/(pd_a - pd_b)

let wake = (settled - t50)*1e6
let rfin_us = (rfin_settled - t50)*1e6
let rfout_us = (rfout_settled - t50)*1e6
let pd_drift = abs(pd_late_ua - pd_early_ua)
echo "pd_current_early_ua $&pd_early_ua"
echo "on_current_ua $&on_before_ua $&on_after_ua"
echo "wakeup_rfin_us $&rfin_us"
echo "wakeup_rfout_us $&rfout_us"

* CHECKS
* PD must cross half the supply on its way down, and both nodes must leave the band after it
* (in power-down RFOUT sits at VSS). The power-down current must have settled: the two last
* microseconds may differ by 10% or 1 nA at most.
if before < 1
  echo "error: pd: PD never falls through half the supply"
  quit 1
end
if time[before] < 10u
  echo "error: pd: PD falls through half the supply before power-down ends"
  quit 1
end
if rfin_last <= before
  echo "error: pd: RFIN never leaves the 10 mV band after PD falls"
  quit 1
end
if rfout_last <= before
  echo "error: pd: RFOUT never leaves the 10 mV band after PD falls"
  quit 1
end
if pd_drift > 1e-3
  if pd_drift > 0.1*abs(pd_late_ua)
    echo "error: pd: the power-down current still moves, $&pd_early_ua uA then $&pd_late_ua uA"
    quit 1
  end
end
echo "current_ua = $&pd_late_ua"
echo "wakeup_us = $&wake"
.endc
.end
