uluquad chain lag at the preset point

.include $ROOT/spice/uq_gates.sp
.include $ROOT/spice/uq_section.sp
.include $ROOT/spice/uq_chain.sp
.include $ROOT/spice/uq_preset.sp
.include $ROOT/spice/uq_core.sp

.param f_if = {freq}
.csparam f_if = {f_if}

* SUPPLIES
VDDA vdda 0 dc {vdd}
VDDD vddd 0 dc {vddd}

* SEQUENCER IN PRESET
VPD pd_n 0 dc {vddd}
VPRESET preset 0 dc {vddd}
VARM arm 0 dc 0

* IF SOURCE FROM 1 KOHM
VIF if_src 0 dc 0.9 ac 1
RIF if_src if_in 1k

* MIXER LOADS
CT1 tap1 0 100f
CT2 tap2 0 100f
CT3 tap3 0 100f
CT4 tap4 0 100f

XCORE if_in tap1 tap2 tap3 tap4 pd_n preset arm ref_clk los lock_err 0 0 rail_hi rail_lo vctrl vdda 0 vddd 0 uq_core

.control
set num_threads=1
save v(xcore.t0) v(tap1) v(tap2) v(tap3) v(tap4) v(vctrl) v(xcore.vpre) v(xcore.vcm) v(xcore.xpreset.y) v(xcore.xpreset.vr) v(xcore.xpreset.vservo)
op
let servo_error = v(xcore.xpreset.y) - v(xcore.xpreset.vr)
print v(vctrl) v(xcore.vpre) v(xcore.xpreset.vservo) v(xcore.vcm) servo_error
let vp = v(vctrl)
echo "preset_vctrl_v = $&vp"
let vb = 1e3*(v(vctrl) - v(xcore.xpreset.vservo))
echo "preset_buffer_offset_mv = $&vb"
set f_hz = "$&f_if"
ac lin 1 $f_hz $f_hz
.include $ROOT/benches/chain_lag.ctl
echo "preset_lag_deg = $&lag"
.endc
.end
