* CHAIN LAG
* Lag of T4 behind T0 at the .ac point, counted without the four inversions:
* each inverting stage lags 180 degrees plus its all-pass share.
let p = vector(5)
let p[0] = 180/pi*ph(v(xcore.t0))
let p[1] = 180/pi*ph(v(tap3))
let p[2] = 180/pi*ph(v(tap2))
let p[3] = 180/pi*ph(v(tap1))
let p[4] = 180/pi*ph(v(tap4))
let lag = 0
let k = 0
while k lt 4
  let stage = p[k] - p[k+1] - 180
  while stage lt 0
    let stage = stage + 360
  end
  while stage ge 360
    let stage = stage - 360
  end
  let lag = lag + stage
  let k = k + 1
end
