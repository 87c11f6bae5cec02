Supply monitor thresholds, ramps, dip and currents

.include $ROOT/spice/uq_gates.sp

.csparam vdda_nom={vdd}
.csparam vddd_nom={vddd}
.param vlow=1.2
.param vhigh_a={vdd+0.05}
.param vhigh_d={vddd+0.05}

.param ta=0.1u
.param td=0.1u
.param tp=0.1u
.param tr=20u
.param va={vdd}
.param vd={vddd}

* SUPPLIES
* 0.1 to 20.1 us: slow ramp of both from 0 V
* 28 to 90 us: VDDA down to 1.2 V and up past its nominal value, 30 us each way
* 92 to 154 us: the same on VDDD
* 156 us: a 2 us dip of VDDA to 1.2 V
* 164 to 169 us: power-down
* The deck then runs the first 4 us three times more with a 0.2 us ramp: VDDA
* and VDDD together, VDDD first and VDDA first. Each run starts from a
* discharged circuit, because charge left on the gates by a short power-off
* would change the case. The last two runs release PD at 3 us with one supply
* 30 mV below its rising threshold, where UV must stay high.
VDDA vdda 0 pwl(0 0 {ta} 0 {ta+tr} {va}
+ 28u {va} 58u {vlow} 88u {vhigh_a} 90u {vdd}
+ 156u {vdd} 156.1u {vlow} 158.1u {vlow} 158.2u {vdd})
VDDD vddd 0 pwl(0 0 {td} 0 {td+tr} {vd}
+ 92u {vd} 122u {vlow} 152u {vhigh_d} 154u {vddd})

* POWER-DOWN
* PD_N follows VDDD as a pin tied high does, except in the VDDA-first ramp,
* where it is driven high with VDDA, and from 164 to 169 us, where it is low.
* PD comes from an inverter on VDDA, as in the core.
VPDN pdn_src 0 pwl(0 0 {tp} 0 {tp+tr} {vddd}
+ 92u {vddd} 122u {vlow} 152u {vhigh_d} 154u {vddd}
+ 164u {vddd} 164.1u 0 169u 0 169.1u {vddd})
RPDN pdn_src pd_n 100
XPD pd_n pd vdda 0 uq_inv

XMON vdda vddd 0 pd uv uq_supmon

* LOAD
* a minimum VDDA inverter, the CLR gate in uq_bias, and 10 fF of wire
XLOAD uv uv_b vdda 0 uq_inv
CW uv 0 10f

.control
set num_threads=1
save v(vdda) v(vddd) v(pd) v(uv) i(VDDA) i(VDDD)
tran 5n 172u 0 20n

* A run that stopped early leaves nothing to measure.
let supply_end = 0
meas tran supply_end find v(vdda) at=27u
if supply_end < 1
  echo "supmon: the main run did not finish"
  quit 1
end

let never = 9.99
let half = vdda_nom/2

* THRESHOLDS
let t_fall_a = -1
let t_rise_a = -1
let t_fall_d = -1
let t_rise_d = -1
meas tran t_fall_a when v(uv)=half rise=1 from=28u to=58u
meas tran t_rise_a when v(uv)=half fall=1 from=58u to=90u
meas tran t_fall_d when v(uv)=half rise=1 from=92u to=122u
meas tran t_rise_d when v(uv)=half fall=1 from=122u to=154u

let vdda_fall_v = never
let vdda_rise_v = never
let vddd_fall_v = never
let vddd_rise_v = never
if t_fall_a > 0
  meas tran level_fall_a find v(vdda) at=t_fall_a
  let vdda_fall_v = level_fall_a
end
if t_rise_a > 0
  meas tran level_rise_a find v(vdda) at=t_rise_a
  let vdda_rise_v = level_rise_a
end
if t_fall_d > 0
  meas tran level_fall_d find v(vddd) at=t_fall_d
  let vddd_fall_v = level_fall_d
end
if t_rise_d > 0
  meas tran level_rise_d find v(vddd) at=t_rise_d
  let vddd_rise_v = level_rise_d
end

* CHATTER
* Each slow sweep and the dip must give exactly one rise and one fall of UV.
let uv_extra_edges = 0
let t_edge = -1
meas tran t_edge when v(uv)=half rise=2 from=28u to=90u
if t_edge > 0
  let uv_extra_edges = uv_extra_edges + 1
end
let t_edge = -1
meas tran t_edge when v(uv)=half fall=2 from=28u to=90u
if t_edge > 0
  let uv_extra_edges = uv_extra_edges + 1
end
let t_edge = -1
meas tran t_edge when v(uv)=half rise=2 from=92u to=154u
if t_edge > 0
  let uv_extra_edges = uv_extra_edges + 1
end
let t_edge = -1
meas tran t_edge when v(uv)=half fall=2 from=92u to=154u
if t_edge > 0
  let uv_extra_edges = uv_extra_edges + 1
end
let uv_dip_edges = 0
let count = 1
while count <= 3
  let t_edge = -1
  meas tran t_edge when v(uv)=half cross=$&count from=155u to=163u
  if t_edge > 0
    let uv_dip_edges = uv_dip_edges + 1
  end
  let count = count + 1
end

* UV DURING THE SLOW RAMP
* UV in percent of VDDA from VDDA at 0.6 V to the rising threshold, or to
* just below the nominal supply where that threshold was never found.
let edge_a = vdda_rise_v
if edge_a > vdda_nom
  let edge_a = vdda_nom - 0.01
end
let edge_d = vddd_rise_v
if edge_d > vddd_nom
  let edge_d = vddd_nom - 0.01
end
let ratio = 100*v(uv)/(v(vdda)+1e-3)
let uv_ramp_pct = -1
let t_begin = -1
let t_end = -1
meas tran t_begin when v(vdda)=0.6 rise=1
meas tran t_end when v(vdda)=$&edge_a rise=1
if t_begin > 0 and t_end > t_begin
  meas tran ramp_level min ratio from=$&t_begin to=$&t_end
  let uv_ramp_pct = ramp_level
end

* CURRENTS
let i_on = 0
let i_on_d = 0
let i_pd = 0
meas tran i_on avg i(VDDA) from=24u to=28u
meas tran i_on_d avg i(VDDD) from=24u to=28u
let i_both = i(VDDA)+i(VDDD)
meas tran i_pd avg i_both from=168u to=169u
let supmon_ua = -i_on*1e6
let supmon_vddd_ua = -i_on_d*1e6
let supmon_pd_na = -i_pd*1e9

* RELEASE
* UV falls this long after PD falls at 169 us.
let t_pd_fall = -1
let t_release = -1
meas tran t_pd_fall when v(pd)=half fall=1 from=169u
meas tran t_release when v(uv)=half fall=1 from=169u
let uv_release_ns = 9999
if t_pd_fall > 0 and t_release > t_pd_fall
  let uv_release_ns = (t_release - t_pd_fall)*1e9
end

* FAST RAMPS
* Figures go into variables here, because each new run starts a new plot.
* The window runs from VDDA at 0.6 V, or from the end of its ramp when it
* comes first, to the rising threshold of the supply that ramps last.
set vdda_rise_v = "$&vdda_rise_v"
set vdda_fall_v = "$&vdda_fall_v"
set vddd_rise_v = "$&vddd_rise_v"
set vddd_fall_v = "$&vddd_fall_v"
set uv_ramp_pct = "$&uv_ramp_pct"
set uv_extra_edges = "$&uv_extra_edges"
set uv_dip_edges = "$&uv_dip_edges"
set uv_release_ns = "$&uv_release_ns"
set supmon_ua = "$&supmon_ua"
set supmon_vddd_ua = "$&supmon_vddd_ua"
set supmon_pd_na = "$&supmon_pd_na"
set edge_a = "$&edge_a"
set edge_d = "$&edge_d"
set vdda_nom = "$&vdda_nom"
set vddd_nom = "$&vddd_nom"
set half = "$&half"
set uv_fast_pct = 100

* both together
alterparam ta=0.1u
alterparam td=0.1u
alterparam tp=0.1u
alterparam tr=0.2u
reset
tran 1n 4u 0 5n
let ratio = 100*v(uv)/(v(vdda)+1e-3)
let t_begin = -1
let t_end = -1
meas tran t_begin when v(vdda)=0.6 rise=1
meas tran t_end when v(vdda)=$edge_a rise=1
let level = -1
if t_begin > 0 and t_end > t_begin
  meas tran level min ratio from=$&t_begin to=$&t_end
end
if level < $uv_fast_pct
  set uv_fast_pct = "$&level"
end

* VDDD first
alterparam ta=1.1u
alterparam td=0.1u
alterparam tp=0.1u
alterparam tr=0.2u
reset
tran 1n 4u 0 5n
let ratio = 100*v(uv)/(v(vdda)+1e-3)
let t_begin = -1
let t_end = -1
meas tran t_begin when v(vdda)=0.6 rise=1
meas tran t_end when v(vdda)=$edge_a rise=1
let level = -1
if t_begin > 0 and t_end > t_begin
  meas tran level min ratio from=$&t_begin to=$&t_end
end
if level < $uv_fast_pct
  set uv_fast_pct = "$&level"
end

* VDDA first, PD_N driven high
alterparam ta=0.1u
alterparam td=1.1u
alterparam tp=0.1u
alterparam tr=0.2u
reset
tran 1n 4u 0 5n
let ratio = 100*v(uv)/(v(vdda)+1e-3)
let t_begin = -1
let t_end = -1
let t_begin = 0.3u
meas tran t_end when v(vddd)=$edge_d rise=1
let level = -1
if t_begin > 0 and t_end > t_begin
  meas tran level min ratio from=$&t_begin to=$&t_end
end
if level < $uv_fast_pct
  set uv_fast_pct = "$&level"
end

* HOLD BELOW THRESHOLD
* A faster start must not let either comparator pass a supply just below its
* rising threshold, because the hysteresis would then hold UV low down to the
* falling threshold.
set uv_hold_pct = 100
if $vdda_rise_v > $vdda_nom or $vddd_rise_v > $vddd_nom
  set uv_hold_pct = -1
end

* VDDA low
let level = $vdda_rise_v - 0.03
alterparam va = $&level
alterparam vd = $vddd_nom
alterparam ta=0.1u
alterparam td=0.1u
alterparam tp=3u
alterparam tr=0.2u
reset
tran 2n 8u 0 5n
let ratio = 100*v(uv)/(v(vdda)+1e-3)
let t_begin = -1
meas tran t_begin when v(pd)=$half fall=1 from=2.9u
let level = -1
if t_begin > 0
  meas tran level min ratio from=$&t_begin to=8u
end
if level < $uv_hold_pct
  set uv_hold_pct = "$&level"
end

* VDDD low
let level = $vddd_rise_v - 0.03
alterparam va = $vdda_nom
alterparam vd = $&level
reset
tran 2n 8u 0 5n
let ratio = 100*v(uv)/(v(vdda)+1e-3)
let t_begin = -1
meas tran t_begin when v(pd)=$half fall=1 from=2.9u
let level = -1
if t_begin > 0
  meas tran level min ratio from=$&t_begin to=8u
end
if level < $uv_hold_pct
  set uv_hold_pct = "$&level"
end

echo "vdda_rise_v = $vdda_rise_v"
echo "vdda_fall_v = $vdda_fall_v"
echo "vddd_rise_v = $vddd_rise_v"
echo "vddd_fall_v = $vddd_fall_v"
echo "uv_fast_pct = $uv_fast_pct"
echo "uv_ramp_pct = $uv_ramp_pct"
echo "uv_hold_pct = $uv_hold_pct"
echo "uv_extra_edges = $uv_extra_edges"
echo "uv_dip_edges = $uv_dip_edges"
echo "uv_release_ns = $uv_release_ns"
echo "supmon_ua = $supmon_ua"
echo "supmon_vddd_ua = $supmon_vddd_ua"
echo "supmon_pd_na = $supmon_pd_na"
quit 0
.endc
.end
