* LOCK POINT
* The chain lag falls as VCTRL rises; the lock point is where it crosses 360.
* A coarse scan brackets the crossing and bisection narrows it to a few mV.
* Needs the source vctl on VCTRL and $f_hz; leaves the crossing in $vlock.
set vlock = -1
set vlow = 0
set lag_low = 0
set vhigh = -1
foreach vc 0.42 0.51 0.60 0.69 0.78 0.87 0.96 1.05 1.14 1.23
  if $vhigh lt 0
    alter vctl dc = $vc
    op
    ac lin 1 $f_hz $f_hz
    .include $ROOT/benches/chain_lag.ctl
    if lag le 360
      if $lag_low gt 360
        set vhigh = $vc
        set lag_high = "$&lag"
      end
    end
    if $vhigh lt 0
      set vlow = $vc
      set lag_low = "$&lag"
    end
    destroy all
  end
end
if $vhigh lt 0
  echo "no lock point between 0.42 and 1.23 V"
  quit 1
end
let step = 0
while step lt 5
  let mid = ($vlow + $vhigh)/2
  set vmid = "$&mid"
  alter vctl dc = $vmid
  op
  ac lin 1 $f_hz $f_hz
  .include $ROOT/benches/chain_lag.ctl
  if lag gt 360
    set vlow = $vmid
    set lag_low = "$&lag"
  else
    set vhigh = $vmid
    set lag_high = "$&lag"
  end
  destroy all
  let step = step + 1
end
let cross = $vlow + ($vhigh - $vlow)*($lag_low - 360)/($lag_low - $lag_high)
set vlock = "$&cross"
echo "vctrl_lock = $vlock"
