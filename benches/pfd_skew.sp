PFD lock window and zero-skew offset at the lock point of {freq}

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $SIGNOFF_DIR/lock_point.inc

.csparam vddd={vddd}
.csparam period={1/freq}
.param per={1/freq}

* SUPPLIES AND BIAS
* The real reference feeds NB, since the window ramp is a tail-current copy.
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vpd pd 0 0
XBIAS vdda 0 pd 0 nb pb vcm vcmok uq_bias
Cnb nb 0 40f
Cvcm vcm 0 40f

* VCTRL
* The source holds the lock point that the chain's .ac found in the first deck.
* The chain's tail gates draw no DC there, so VCTRL sits at that point without
* them. Their capacitance on VCTRL and NB is left out as well, which gave the
* same windows as the chain itself. Through 1 Mohm the PFD sees only the loop
* capacitor and wire load.
Vctl vctl_src 0 dc {vctrl_lock}
Rctl vctl_src vctrl 1meg
XCL1 vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XCL2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
Cwctl vctrl 0 40f

* STEP AND INTEGRATION
* Gear at a 14 ps step limit gave the windows of a 7 ps step at all seven
* sign-off points in about half the time. A 20 ps limit moved the ss, 20 MHz
* windows by up to two bisection steps. The trapezoidal rule runs clean with
* these inputs too, but at 14 ps it took 40 to 50 percent longer and moved the
* ff, 20 MHz window by one step.
.options method=gear

* PFD INPUTS
* REF and BACK start high and fall together at t0, so that the release flop
* arms the PFD on that edge. Each run then holds two comparisons: in the first
* BACK lags REF by skew_a, in the second it leads by skew_b. The nodes time_a
* and time_b hold the times of BACK's two rising edges.
* The inputs are B-sources built from 100 ps ramps, which set no breakpoints.
* With PWL or pulse sources a run of steps at the limit through a quiet stretch
* could end 1e-19 s short of an edge corner, and the forced step onto the corner
* then failed to converge and stopped the run on a time step too small.
.param t0 = 4n
.csparam t0 = {t0}
.func rise(tstart) {(uramp(time-tstart) - uramp(time-tstart-100p))/100p}
Vta time_a 0 dc {t0+per/2}
Vtb time_b 0 dc {t0+1.5*per}
Bref refs 0 V = {vddd}*(1 - rise({t0}) + rise({t0+per/2}) - rise({t0+per}) + rise({t0+1.5*per}))
Bback backs 0 V = {vddd}*(1 - rise({t0}) + rise(v(time_a)) - rise({t0+per}) + rise(v(time_b)))
Barm arms 0 V = {vddd}*(uramp(time-0.5n) - uramp(time-1.5n))/1n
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

* BIAS
op
if v(vcm) < 0.5
  echo "VCM did not start"
  quit 1
end
destroy all

save v(up) v(dn) v(lock_err)
let vth = vddd/2
let tcmp = t0 + period/2
let tread = t0 + 1.9*period
let tread_a = t0 + 0.85*period
let tread_b = t0 + 1.85*period

* ZERO SKEW
let up_rise = -1
let up_fall = -1
let dn_rise = -1
let dn_fall = -1
let err0a = -1
let err0b = -1
tran 14p $&tread
meas tran up_rise when v(up)=$&vth rise=1 td=$&tcmp
meas tran up_fall when v(up)=$&vth fall=1 td=$&tcmp
meas tran dn_rise when v(dn)=$&vth rise=1 td=$&tcmp
meas tran dn_fall when v(dn)=$&vth fall=1 td=$&tcmp
meas tran err0a find v(lock_err) at=$&tread_a
meas tran err0b find v(lock_err) at=$&tread_b
if up_rise < 0 or up_fall < 0 or dn_rise < 0 or dn_fall < 0 or err0a < -0.5 or err0b < -0.5
  echo "zero-skew edges not read"
  quit 1
end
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
  let tb = t0 + 1.5*period - skew_b
  alter vta dc = $&ta
  alter vtb dc = $&tb
  let err_a = -1
  let err_b = -1
  tran 14p $&tread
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
