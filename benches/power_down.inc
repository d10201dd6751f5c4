* POWER-DOWN
* The macro on, off for 10 us and on again, with its supply current and wake-up time
.control

* ON, OFF, ON
* The macro starts on from its operating point at the trimmed code. PD rises at 0.2 us and falls
* at 10.2 us, each edge 1 ns long, with the bench's sink and the mixer load attached and no
* input. The supply current into the macro's VDD pin is read over the last microsecond of
* power-down. Each run stops 5 us after PD falls: the 2 us limit of the wake-up and the 2 us
* over which benches/settle.inc holds the final values still, with 1 us to spare.
alterparam pd_up = 0.2u
alterparam pd_down = 10.2u
reset
tran 1n 15.2u 0 2n
set wr_singlescale
set wr_vecnames
wrdata pd.dat v(pd) v(rfin) v(rfout) i(vmeter)
let idd_ua = i(vmeter)*1e6
meas tran pd_early_ua avg idd_ua from=8.2u to=9.2u
meas tran pd_late_ua avg idd_ua from=9.2u to=10.2u
meas tran on_before_ua avg idd_ua from=0.1u to=0.2u
meas tran on_after_ua avg idd_ua from=14.2u to=15.2u
echo "pd_current_early_ua $&pd_early_ua"
echo "on_current_ua $&on_before_ua $&on_after_ua"
let pd_drift = abs(pd_late_ua - pd_early_ua)
if pd_drift > 1e-3
  if pd_drift > 0.1*abs(pd_late_ua)
    echo "error: pd: the power-down current still moves, $&pd_early_ua uA then $&pd_late_ua uA"
    quit 1
  end
end
set pd_short_ua = "$&pd_late_ua"
set pd_fall = 10.2u
.endc
.include benches/settle.inc
.include benches/wakeup.inc
.control
set wake_short_us = "$&wake"
echo "wakeup_short_us $wake_short_us"

* FROM A LONG POWER-DOWN
* After 10 us off, RFIN still sits near 0.3 V behind the DC block, and it goes on falling for
* milliseconds. This run starts at the power-down operating point instead, where RFIN is near
* VSS, reads the current over the first microsecond, and lowers PD at 1 us.
alterparam pd_start = 1
alterparam pd_up = 0.5u
alterparam pd_down = 1u
reset
tran 1n 6u 0 2n
wrdata pd_long.dat v(pd) v(rfin) v(rfout) i(vmeter)
let idd_ua = i(vmeter)*1e6
meas tran pd_settled_ua avg idd_ua from=0 to=1u
echo "pd_current_settled_ua $&pd_settled_ua"
foreach node $settle_nodes
  let node_off = v($node)[0]
  echo "pd_start_v $node $&node_off"
end
set pd_fall = 1u
.endc
.include benches/settle.inc
.include benches/wakeup.inc
.control
echo "wakeup_long_us $&wake"

* FIGURES
* The worse of the two runs is judged.
let current = pd_settled_ua
if $pd_short_ua > current
  let current = $pd_short_ua
end
if $wake_short_us > wake
  let wake = $wake_short_us
end
echo "current_ua = $&current"
echo "wakeup_us = $&wake"
.endc
