uluquad VCTRL rail flags against the lock points at 12 and 30 MHz

.include $ROOT/spice/uq_gates.sp
.include $ROOT/spice/uq_section.sp
.include $ROOT/spice/uq_chain.sp
.include $ROOT/spice/uq_preset.sp
.include $ROOT/spice/uq_core.sp

.csparam vddd = {vddd}
.csparam vdda = {vdd}

* SUPPLIES
VDDA vdda 0 dc {vdd}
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

XCORE if_in tap1 tap2 tap3 tap4 pd_n preset arm ref_clk los lock_err 0 0 rail_hi rail_lo vctrl vdda 0 vddd 0 uq_core

.options klu

.control
set num_threads=1
save v(xcore.t0) v(tap1) v(tap2) v(tap3) v(tap4) v(vctrl) v(rail_hi) v(rail_lo)

* LOCK POINTS AT THE ENDS OF THE RANGE
set f_hz = 12e6
.include $ROOT/benches/lock_point.ctl
set lock_low = $vlock
set f_hz = 30e6
.include $ROOT/benches/lock_point.ctl
set lock_high = $vlock

.include $ROOT/benches/rail_trip.ctl
echo "rail_low_v = $trip_low"
echo "rail_high_v = $trip_high"
let margin = 1e3*($lock_low - $trip_low)
echo "rail_low_margin_mv = $&margin"
let margin = 1e3*($trip_high - $lock_high)
echo "rail_high_margin_mv = $&margin"
let headroom = 1e3*(vdda - $trip_high)
echo "rail_high_headroom_mv = $&headroom"
quit 0
.endc
.end
