* WAKE-UP FROM PD FALLING
* Read after benches/settle.inc, with pd_fall set to a time after PD has risen and before it
* falls. wake is the time in us from PD falling through half the supply until every node has
* settled, and each node must leave its band after that edge.
.control
let vdd_end = v(vdd)[last]
let high = (v(pd) gt 0.5*vdd_end)*(time lt ($pd_fall + 1u))
let before = vecmax(index*high)
if before < 1
  echo "error: pd: PD never falls through half the supply"
  quit 1
end
if time[before] < $pd_fall
  echo "error: pd: PD falls through half the supply before $pd_fall s"
  quit 1
end
let pd_a = v(pd)[before]
let pd_b = v(pd)[before + 1]
let t50 = time[before] + (pd_a - 0.5*vdd_end)*(time[before + 1] - time[before])/(pd_a - pd_b)
if settle_low <= before
  echo "error: pd: a node of $settle_nodes never leaves its 10 mV band after PD falls"
  quit 1
end
let wake = (settled - t50)*1e6
.endc
