* LOCK POINT
* The chain lag falls as VCTRL rises; the lock point is where it crosses 360.
* Needs the source vctl on VCTRL and $f_hz; leaves the crossing in $vlock.
set vlock = -1
set vlow = 0
set lag_low = 0
foreach vc 0.42 0.45 0.48 0.51 0.54 0.57 0.60 0.63 0.66 0.69 0.72 0.75 0.78 0.81 0.84 0.87 0.90 0.93 0.96 0.99 1.02 1.05 1.08 1.11 1.14 1.17 1.20 1.23
  alter vctl dc = $vc
  op
  ac lin 1 $f_hz $f_hz
  .include $ROOT/benches/chain_lag.ctl
  if $vlock lt 0
    if lag le 360
      if $lag_low gt 360
        let cross = $vlow + ($vc - $vlow)*($lag_low - 360)/($lag_low - lag)
        set vlock = "$&cross"
      end
    end
  end
  set vlow = $vc
  set lag_low = "$&lag"
  destroy all
end
if $vlock lt 0
  echo "no lock point between 0.42 and 1.23 V"
  quit 1
end
echo "vctrl_lock = $vlock"
