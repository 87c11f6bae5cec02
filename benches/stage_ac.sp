uq stage gain at lock across the tuning range

.include $ROOT/spice/uq_section.sp
.include $ROOT/spice/uq_chain.sp

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VPD pd 0 0
XBIAS vdda 0 pd 0 nb pb vcm vcmok uq_bias
CWNB nb 0 40f
CWVCM vcm 0 40f
VCTL vctrl 0 0.6

* CHAIN WITH TAP LOADS
* The loop is opened so that Vctrl can be held at the lock point of each
* frequency. The input source is set to this run's VCM.
VIN in_src 0 dc 1.1 ac 1
RIN in_src inb 1k
XCHAIN inb t0 t1 t2 t3 t4 vcm vctrl nb pd vdda 0 uq_chain
XDREF t0 pd vdda 0 uq_zcd_dummy
XDBACK t4 pd vdda 0 uq_zcd_dummy
XMIX1 t1 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX2 t2 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX3 t3 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX4 t4 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

.control
set num_threads=1

* INPUT AT VCM
op
let vcm_dc = v(vcm)
if vcm_dc < 0.5
  echo "VCM did not start"
  quit 1
end
alter vin dc = vcm_dc
echo "vcm_v = $&vcm_dc"
destroy all

save v(t0) v(t1) v(t2) v(t3) v(t4)
let gmin = 100
let gmax = -100
let flist = vector(5)
let flist[0] = 12e6
let flist[1] = 16e6
let flist[2] = 20e6
let flist[3] = 25e6
let flist[4] = 30e6
let n = 0
while n < 5
  let fs = flist[n]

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
    echo "lock search railed at f = $&fs"
    quit 1
  end
  if lo < 0.21
    echo "lock search railed at f = $&fs"
    quit 1
  end

  * STAGE GAIN
  * Stage two (B1 driving S2 and B2) carries the same loads as every tap.
  let gain = db(v(t2) / v(t1))
  echo "lock at $&fs Hz: vctrl $&mid V, stage gain $&gain dB"
  if gain < gmin
    let gmin = gain
  end
  if gain > gmax
    let gmax = gain
  end
  let n = n + 1
end

let spread = gmax - gmin
echo "stage_gain_min_db = $&gmin"
echo "stage_gain_max_db = $&gmax"
echo "stage_gain_spread_db = $&spread"
quit
.endc
.end
