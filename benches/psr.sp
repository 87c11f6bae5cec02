uluquad supply rejection with VCTRL held at the lock point

.include $ROOT/spice/uq_gates.sp
.include $ROOT/spice/uq_section.sp
.include $ROOT/spice/uq_chain.sp
.include $ROOT/spice/uq_core.sp

.param f_if = {freq}
.csparam f_if = {f_if}

* SUPPLIES
VDDA vdda 0 dc {vdd} ac 0
VDDD vddd 0 dc {vddd}

* STATIC CONTROLS
* The loop is open: PRESET and PFD_ARM low, so the pump is idle and VCTL sets VCTRL.
VPD pd_n 0 dc {vddd}
VPRESET preset 0 dc 0
VARM arm 0 dc 0
VCTL vctrl 0 dc 0.8

* IF SOURCE FROM 1 KOHM
VIF if_src 0 dc 0.9 ac 1
RIF if_src if_in 1k

* MIXER LOADS
CT1 tap1 0 100f
CT2 tap2 0 100f
CT3 tap3 0 100f
CT4 tap4 0 100f

XCORE if_in tap1 tap2 tap3 tap4 pd_n preset arm ref_clk los lock_err vctrl vdda 0 vddd 0 uq_core

.control
set num_threads=1
save v(xcore.t0) v(tap1) v(tap2) v(tap3) v(tap4) v(vctrl)

* LOCK POINT
* Each section, inverting, lags 180 degrees plus 2 atan(f/f0); the chain lag counted
* without the inversions falls as VCTRL rises and the lock point is where it is 360.
set f_hz = "$&f_if"
set vlock = -1
set vlow = 0
set lag_low = 0
foreach vc 0.42 0.45 0.48 0.51 0.54 0.57 0.60 0.63 0.66 0.69 0.72 0.75 0.78 0.81 0.84 0.87 0.90 0.93 0.96 0.99 1.02 1.05 1.08 1.11 1.14 1.17 1.20 1.23
  alter vctl dc = $vc
  op
  ac lin 1 $f_hz $f_hz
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
  echo "psr: no lock point between 0.42 and 1.23 V"
  quit 1
end
echo "vctrl_lock = $vlock"

* REJECTION AT 1 MHZ
alter vctl dc = $vlock
alter @vif[acmag] = 0
alter @vdda[acmag] = 1
op
ac lin 1 1e6 1e6
let worst = 1e3
let r = -db(v(xcore.t0))
echo "psr_t0_db = $&r"
let r = -db(v(tap1))
echo "psr_tap1_db = $&r"
if r lt worst
  let worst = r
end
let r = -db(v(tap2))
echo "psr_tap2_db = $&r"
if r lt worst
  let worst = r
end
let r = -db(v(tap3))
echo "psr_tap3_db = $&r"
if r lt worst
  let worst = r
end
let r = -db(v(tap4))
echo "psr_tap4_db = $&r"
if r lt worst
  let worst = r
end
echo "psr_db = $&worst"
.endc
.end
