* LOCK POINT
* The chain lag falls as VCTRL rises; the lock point is where it crosses 360.
* A coarse scan brackets the crossing and a bracketing secant narrows it.
* Needs the source vctl on VCTRL and $f_hz; leaves the crossing in $vlock.
* No op runs before each ac, which solves its own operating point.
set vlock = -1
let bracket = 0
let vlow = 0
let error_low = -360
foreach vc 0.42 0.51 0.60 0.69 0.78 0.87 0.96 1.05 1.14 1.23
  if bracket eq 0
    alter vctl dc = $vc
    ac lin 1 $f_hz $f_hz
    .include $ROOT/benches/chain_lag.ctl
    set lag_try = "$&lag"
    destroy all
    if $lag_try le 360 and error_low gt 0
      let vhigh = $vc
      let error_high = $lag_try - 360
      let bracket = 1
    else
      let vlow = $vc
      let error_low = $lag_try - 360
    end
  end
end
if bracket eq 0
  echo "no lock point between 0.42 and 1.23 V"
  quit 1
end

* SECANT
* Regula falsi with the Illinois rule: an end of the bracket that stays put
* twice running has its lag error halved in the next estimate, so that a
* curved lag cannot hold one end for many steps. The crossing is read between
* the two ends with their true errors.
let weight_low = 1
let weight_high = 1
let side = 0
let vlast = -1
let settled = 0
let tries = 0
while tries lt 8
  let pull_low = weight_low*error_low
  let pull_high = weight_high*error_high
  let vtry = (vlow*pull_high - vhigh*pull_low)/(pull_high - pull_low)
  if abs(vtry - vlast) lt 0.5m or vhigh - vlow lt 0.5m
    let settled = 1
    break
  end
  alter vctl dc = $&vtry
  ac lin 1 $f_hz $f_hz
  .include $ROOT/benches/chain_lag.ctl
  set lag_try = "$&lag"
  destroy all
  let error_try = $lag_try - 360
  if error_try gt 0
    let vlow = vtry
    let error_low = error_try
    let weight_low = 1
    if side lt 0
      let weight_high = weight_high/2
    end
    let side = -1
  else
    let vhigh = vtry
    let error_high = error_try
    let weight_high = 1
    if side gt 0
      let weight_low = weight_low/2
    end
    let side = 1
  end
  if abs(error_try) lt 0.02
    let settled = 1
    break
  end
  let vlast = vtry
  let tries = tries + 1
end
if settled eq 0
  echo "no lock point: the secant did not settle in 8 steps"
  quit 1
end
let cross = vlow + (vhigh - vlow)*error_low/(error_low - error_high)
set vlock = "$&cross"
echo "vctrl_lock = $vlock"
