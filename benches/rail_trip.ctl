* RAIL TRIPS
* Bisection on VCTRL for the floor flag (RAIL_LO falls as VCTRL rises) and
* the top flag (RAIL_HI rises). Needs the source vctl, the nodes rail_lo and
* rail_hi and the csparam vddd; leaves the trips in $trip_low and $trip_high.
set va = 0.1
set vb = 1.4
let step = 0
while step lt 12
  let mid = ($va + $vb)/2
  set vmid = "$&mid"
  alter vctl dc = $vmid
  op
  if v(rail_lo) gt vddd/2
    set va = $vmid
  else
    set vb = $vmid
  end
  destroy all
  let step = step + 1
end
let trip = ($va + $vb)/2
set trip_low = "$&trip"

set va = 0.1
set vb = 1.4
let step = 0
while step lt 12
  let mid = ($va + $vb)/2
  set vmid = "$&mid"
  alter vctl dc = $vmid
  op
  if v(rail_hi) lt vddd/2
    set va = $vmid
  else
    set vb = $vmid
  end
  destroy all
  let step = step + 1
end
let trip = ($va + $vb)/2
set trip_high = "$&trip"

* Both flags must have changed inside the search span, or the bisection ran to an end.
let edge_low = abs($trip_low - 0.1) lt 1m or abs($trip_low - 1.4) lt 1m
let edge_high = abs($trip_high - 0.1) lt 1m or abs($trip_high - 1.4) lt 1m
if edge_low or edge_high
  echo "rail flag did not change between 0.1 and 1.4 V"
  quit 1
end
