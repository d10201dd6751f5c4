* SETTLING
* Read after a transient, for each node in the list settle_nodes that the fixture sets. The final
* value of a node is its last point, and over the last 2 us no node may move by more than 1 mV,
* so that the run is known to be long enough to show it. Each node's last point outside the
* 10 mV band is found, and the crossing into the band is interpolated from there. settled is the
* latest crossing, and settle_low the earliest of the last points outside a band, with which the
* callers check that every node left its band.
.control
let points = length(time)
let last = points - 1
let index = vector(points)
let tail = time ge (time[last] - 2u)
let settled = 0
let settle_low = last
foreach node $settle_nodes
  let node_v = v($node)
  let node_end = node_v[last]
  let node_drift = vecmax(abs(node_v - node_end)*tail)
  let node_away = abs(node_v - node_end)
  let node_last = vecmax(index*(node_away gt 0.01))
  let node_a = node_away[node_last]
  let node_b = node_away[node_last + 1]
  let node_settled = time[node_last] + (node_a - 0.01)*(time[node_last + 1] - time[node_last])/(node_a - node_b)
  echo "settle_drift_v $node $&node_drift"
  echo "settled_s $node $&node_settled"
  if node_drift > 1m
    echo "error: $node still moves by $&node_drift V over the last 2 us"
    quit 1
  end
  if node_settled > settled
    let settled = node_settled
  end
  if node_last < settle_low
    let settle_low = node_last
  end
end
.endc
