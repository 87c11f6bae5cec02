uq drawn chain: stage phase and gain at the 20 MHz lock point

.include $ROOT/build/xschem/uq_bias.spice
.include $ROOT/build/xschem/uq_zcd_dummy.spice

* SUPPLY AND BIAS
VDDA vdda 0 {vdd}
VPD pd 0 0
XBIAS vdda 0 pd 0 nb pb vcm vcmok uq_bias
VCTL vctrl 0 0.6

* INPUT
* Coupled and biased from VCM as in the core.
VSRC src 0 dc 0 ac 1
RSRC src drive 1k
XCIN inb drive sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1
XRB1 inb inbias 0 sky130_fd_pr__res_high_po_0p35 L=110 mult=1
XRB2 inbias vcm 0 sky130_fd_pr__res_high_po_0p35 L=110 mult=1
XCB inbias 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1

* CHAIN WITH THE LOADS OUTSIDE IT
XCHAIN inb t0 t1 t2 t3 t4 vcm vctrl nb pd vdda 0 uq_chain
XDREF t0 pd vdda 0 uq_zcd_dummy
XDBACK t4 pd vdda 0 uq_zcd_dummy
XMIX1 t1 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX2 t2 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX3 t3 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX4 t4 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

.control
set num_threads=1
save v(t0) v(t1) v(t2) v(t3) v(t4)
let fs = 20e6

* LOCK SEARCH
* The chain lag falls as Vctrl rises, so bisect for exactly one turn.
let lo = 0.2
let hi = 1.2
let step = 0
while step < 18
  let mid = (lo + hi) / 2
  alter vctl dc = $&mid
  ac lin 1 $&fs $&fs
  let total = 0
  let lag = -180 / pi * ph(-v(t1) / v(t0))
  if lag < 0
    let lag = lag + 360
  end
  let total = total + lag
  let lag = -180 / pi * ph(-v(t2) / v(t1))
  if lag < 0
    let lag = lag + 360
  end
  let total = total + lag
  let lag = -180 / pi * ph(-v(t3) / v(t2))
  if lag < 0
    let lag = lag + 360
  end
  let total = total + lag
  let lag = -180 / pi * ph(-v(t4) / v(t3))
  if lag < 0
    let lag = lag + 360
  end
  let total = total + lag
  if total > 360
    let lo = mid
  else
    let hi = mid
  end
  let step = step + 1
end
if hi > 1.19
  echo "lock search railed"
  quit 1
end
if lo < 0.21
  echo "lock search railed"
  quit 1
end

* STAGES AT LOCK
let lags = vector(4)
let gains = vector(4)
let lags[0] = -180 / pi * ph(-v(t1) / v(t0))
let lags[1] = -180 / pi * ph(-v(t2) / v(t1))
let lags[2] = -180 / pi * ph(-v(t3) / v(t2))
let lags[3] = -180 / pi * ph(-v(t4) / v(t3))
let gains[0] = db(v(t1) / v(t0))
let gains[1] = db(v(t2) / v(t1))
let gains[2] = db(v(t3) / v(t2))
let gains[3] = db(v(t4) / v(t3))
let worst = 0
let gmin = 100
let gmax = -100
let k = 0
while k < 4
  let lag = lags[k]
  if lag < 0
    let lag = lag + 360
  end
  let error = abs(lag - 90)
  let gain = gains[k]
  echo "stage $&k: lag $&lag deg, gain $&gain dB"
  if error > worst
    let worst = error
  end
  if gain < gmin
    let gmin = gain
  end
  if gain > gmax
    let gmax = gain
  end
  let k = k + 1
end
let spread = gmax - gmin
echo "vctrl_lock = $&mid"
echo "phase_error_deg = $&worst"
echo "gain_spread_db = $&spread"
quit
.endc
.end
