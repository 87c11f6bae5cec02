PFD lock window and zero-skew offset at the lock point of {freq}

.include $ROOT/spice/uq_section.sp
.include $ROOT/spice/uq_chain.sp

.param f_if = {freq}
.csparam f_if = {f_if}
.csparam vddd={vddd}
.csparam period={1/freq}
.param per={1/freq}

* CHAIN AT THE LOCK POINT
* The chain's .ac finds the VCTRL of one turn at {freq}. The wrapper is named
* as the core is so that the lag script finds T0 at xcore.t0, and its loads
* are those of stage_ac.
.subckt lock_chain INB T1 T2 T3 T4 VCM VCTRL NB PD VDDA VSSA
XCHAIN INB T0 T1 T2 T3 T4 VCM VCTRL NB PD VDDA VSSA uq_chain
XDREF T0 PD VDDA VSSA uq_zcd_dummy
XDBACK T4 PD VDDA VSSA uq_zcd_dummy
XMIX1 T1 VSSA sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX2 T2 VSSA sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX3 T3 VSSA sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX4 T4 VSSA sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
.ends

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vpd pd 0 0
XBIAS vdda 0 pd 0 nb pb vcm vcmok uq_bias
Cnb nb 0 40f
Cvcm vcm 0 40f
VIN in_src 0 dc 1.1 ac 1
RIN in_src inb 1k
XCORE inb tap3 tap2 tap1 tap4 vcm vctrl nb pd vdda 0 lock_chain

* VCTRL
* The source stands in for the loop and holds the op point. Through 1 Mohm the
* PFD sees only the loop capacitor and wire load that the core puts on VCTRL.
Vctl vctl_src 0 dc 0.6
Rctl vctl_src vctrl 1meg
XCL1 vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XCL2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
Cwctl vctrl 0 40f

* Gear integration, because the trapezoidal rule stopped on a time step too
* small at tt, 20 MHz with the bias of the VCM-ok hold.
.options method=gear

* PFD INPUTS
* REF and BACK start high and fall together at t0, so that the release flop
* arms the PFD on that edge. Each run then holds two comparisons: in the first
* BACK lags REF by skew_a, in the second it leads by skew_b.
.param t0 = 4n
.csparam t0 = {t0}
Vref refs 0 pulse({vddd} 0 {t0} 100p 100p {per/2-100p} {per})
Vback backs 0 pwl(0 {vddd} {t0} {vddd} {t0+100p} 0 {t0+per/2} 0 {t0+per/2+100p} {vddd}
+ {t0+per} {vddd} {t0+per+100p} 0 {t0+1.5*per} 0 {t0+1.5*per+100p} {vddd})
Varm arms 0 pwl(0 0 0.5n 0 1.5n {vddd})
Rref refs ref 200
Rback backs back 200
Rarm arms arm 200

* PFD AND PUMP SWITCH LOAD
X1 ref back arm vctrl nb up upb dn dnb lock_err vddd 0 0 uq_pfd
Cup up 0 4f
Cupb upb 0 4f
Cdn dn 0 4f
Cdnb dnb 0 4f
Clock lock_err 0 3f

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
destroy all

* LOCK POINT
set f_hz = "$&f_if"
.include $ROOT/benches/lock_point.ctl
alter vctl dc = $vlock

save v(up) v(dn) v(lock_err)
let vth = vddd/2
let tcmp = t0 + period/2
let tread = t0 + 1.9*period
let tread_a = t0 + 0.85*period
let tread_b = t0 + 1.85*period

* ZERO SKEW
tran 7p $&tread
meas tran up_rise when v(up)=$&vth rise=1 td=$&tcmp
meas tran up_fall when v(up)=$&vth fall=1 td=$&tcmp
meas tran dn_rise when v(dn)=$&vth rise=1 td=$&tcmp
meas tran dn_fall when v(dn)=$&vth fall=1 td=$&tcmp
meas tran err0a find v(lock_err) at=$&tread_a
meas tran err0b find v(lock_err) at=$&tread_b
let offset_ps = ((up_fall - up_rise) - (dn_fall - dn_rise))*1e12
let pulse_ps = (up_fall - up_rise)*1e12
if err0a > vth or err0b > vth
  echo "lock_err set at zero skew"
  quit 1
end
echo "offset_ps = $&offset_ps"
echo "pulse_ps = $&pulse_ps"
destroy all

* WINDOW SEARCH
* Bisect the skews at which LOCK_ERR flips, REF leading in the first comparison
* and BACK leading in the second. The search spans 10 degrees of the period
* in six steps, to 0.16 degree.
let lo_a = 0
let hi_a = period*10/360
let lo_b = 0
let hi_b = period*10/360
let k = 0
while k < 7
  if k = 0
    let skew_a = hi_a
    let skew_b = hi_b
  else
    let skew_a = (lo_a + hi_a)/2
    let skew_b = (lo_b + hi_b)/2
  end
  let ta = t0 + period/2 + skew_a
  let ta2 = ta + 100p
  let tf1 = t0 + period
  let tf2 = tf1 + 100p
  let tb = t0 + 1.5*period - skew_b
  let tb2 = tb + 100p
  let t02 = t0 + 100p
  alter @vback[pwl] = [ 0 $&vddd $&t0 $&vddd $&t02 0 $&ta 0 $&ta2 $&vddd $&tf1 $&vddd $&tf2 0 $&tb 0 $&tb2 $&vddd ]
  let err_a = -1
  let err_b = -1
  tran 7p $&tread
  meas tran err_a find v(lock_err) at=$&tread_a
  meas tran err_b find v(lock_err) at=$&tread_b
  if err_a < -0.5 or err_b < -0.5
    echo "lock_err not read"
    quit 1
  end
  if k = 0
    if err_a < vth or err_b < vth
      echo "lock_err never set"
      quit 1
    end
  else
    if err_a > vth
      let hi_a = skew_a
    else
      let lo_a = skew_a
    end
    if err_b > vth
      let hi_b = skew_b
    else
      let lo_b = skew_b
    end
  end
  destroy all
  let k = k + 1
end
let window_up_ns = (lo_a + hi_a)/2*1e9
let window_dn_ns = (lo_b + hi_b)/2*1e9
let window_min_ns = window_up_ns
let window_max_ns = window_dn_ns
if window_dn_ns < window_up_ns
  let window_min_ns = window_dn_ns
  let window_max_ns = window_up_ns
end
let window_deg = window_min_ns*1e-9/period*360
let window_max_deg = window_max_ns*1e-9/period*360

echo "window_up_ns = $&window_up_ns"
echo "window_dn_ns = $&window_dn_ns"
echo "window_min_ns = $&window_min_ns"
echo "window_max_ns = $&window_max_ns"
echo "window_deg = $&window_deg"
echo "window_max_deg = $&window_max_deg"
quit 0
.endc
.end
