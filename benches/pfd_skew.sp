PFD lock window and zero-skew offset

.csparam vddd={vddd}
.csparam period={1/freq}
.param per={1/freq}

* SOURCES
Vddd vddd 0 {vddd}
Vref refs 0 pulse(0 {vddd} {per/4} 100p 100p {per/2-100p} {per})
Vback backs 0 pulse(0 {vddd} {per/4} 100p 100p {per/2-100p} {per})
Varm arms 0 pwl(0 0 {per/2+0.3n} 0 {per/2+1.3n} {vddd})
Rref refs ref 200
Rback backs back 200
Rarm arms arm 200

* PFD AND PUMP SWITCH LOAD
X1 ref back arm up upb dn dnb lock_err vddd 0 uq_pfd
Cup up 0 4f
Cupb upb 0 4f
Cdn dn 0 4f
Cdnb dnb 0 4f
Clock lock_err 0 3f

.control
set num_threads=1
save v(up) v(dn) v(lock_err)
let vth = vddd/2
let tread = 1.7*period
let tfirst = 1.2*period
let tlast = 1.6*period

* ZERO SKEW
tran 7p $&tread
meas tran up_rise when v(up)=$&vth rise=1 td=$&tfirst
meas tran up_fall when v(up)=$&vth fall=1 td=$&tfirst
meas tran dn_rise when v(dn)=$&vth rise=1 td=$&tfirst
meas tran dn_fall when v(dn)=$&vth fall=1 td=$&tfirst
meas tran err0 find v(lock_err) at=$&tlast
let offset_ps = ((up_fall - up_rise) - (dn_fall - dn_rise))*1e12
let pulse_ps = (up_fall - up_rise)*1e12
if err0 > vth
  echo "lock_err set at zero skew"
  quit 1
end
echo "offset_ps = $&offset_ps"
echo "pulse_ps = $&pulse_ps"
destroy all

* WINDOW SEARCH
* Bisect the skew at which LOCK_ERR flips, first with REF leading, then with BACK leading.
let side = 0
let window_up_ns = 0
let window_dn_ns = 0
while side < 2
  let lo = 0
  let hi = 1.2n
  let k = 0
  while k < 8
    if k = 0
      let skew = hi
    else
      let skew = (lo + hi)/2
    end
    if side = 0
      let tdb = period/4 + skew
      let tdr = period/4
    else
      let tdb = period/4
      let tdr = period/4 + skew
    end
    let err = -1
    let pw = period/2 - 100p
    alter @vback[pulse] = [ 0 $&vddd $&tdb 100p 100p $&pw $&period ]
    alter @vref[pulse] = [ 0 $&vddd $&tdr 100p 100p $&pw $&period ]
    tran 7p $&tread
    meas tran err find v(lock_err) at=$&tlast
    if err < -0.5
      echo "lock_err not read"
      quit 1
    end
    if k = 0
      if err < vth
        echo "lock_err never set"
        quit 1
      end
    else
      if err > vth
        let hi = skew
      else
        let lo = skew
      end
    end
    destroy all
    let k = k + 1
  end
  if side = 0
    let window_up_ns = (lo + hi)/2*1e9
  else
    let window_dn_ns = (lo + hi)/2*1e9
  end
  let side = side + 1
end
let window_min_ns = window_up_ns
let window_max_ns = window_dn_ns
if window_dn_ns < window_up_ns
  let window_min_ns = window_dn_ns
  let window_max_ns = window_up_ns
end

echo "window_up_ns = $&window_up_ns"
echo "window_dn_ns = $&window_dn_ns"
echo "window_min_ns = $&window_min_ns"
echo "window_max_ns = $&window_max_ns"
quit 0
.endc
.end
