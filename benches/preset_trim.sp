uluquad chain lag at the nominal and both alternate preset points

.include $ROOT/spice/uq_gates.sp
.include $ROOT/spice/uq_section.sp
.include $ROOT/spice/uq_chain.sp
.include $ROOT/spice/uq_preset.sp
.include $ROOT/spice/uq_core.sp

.param f_if = {freq}
.csparam f_if = {f_if}
.csparam v_logic = {vddd}

* SUPPLIES
VDDA vdda 0 dc {vdd}
VDDD vddd 0 dc {vddd}

* SEQUENCER IN PRESET, NOMINAL SELECT
VPD pd_n 0 dc {vddd}
VPRESET preset 0 dc {vddd}
VARM arm 0 dc 0
VUP lag_up 0 dc 0
VDOWN lag_down 0 dc 0

* IF SOURCE FROM 1 KOHM
VIF if_src 0 dc 0.9 ac 1
RIF if_src if_in 1k

* MIXER LOADS
CT1 tap1 0 100f
CT2 tap2 0 100f
CT3 tap3 0 100f
CT4 tap4 0 100f

XCORE if_in tap1 tap2 tap3 tap4 pd_n preset arm ref_clk los lock_err lag_up lag_down rail_hi rail_lo vctrl vdda 0 vddd 0 uq_core

.control
set num_threads=1
save v(xcore.t0) v(tap1) v(tap2) v(tap3) v(tap4) v(vctrl)
set f_hz = "$&f_if"

* NOMINAL
op
let vp = v(vctrl)
echo "preset_vctrl_v = $&vp"
ac lin 1 $f_hz $f_hz
.include $ROOT/benches/chain_lag.ctl
echo "preset_lag_deg = $&lag"

* HIGHER LAG
alter VUP dc = $&v_logic
op
let vp = v(vctrl)
echo "preset_up_vctrl_v = $&vp"
ac lin 1 $f_hz $f_hz
.include $ROOT/benches/chain_lag.ctl
echo "preset_lag_up_deg = $&lag"

* LOWER LAG
alter VUP dc = 0
alter VDOWN dc = $&v_logic
op
let vp = v(vctrl)
echo "preset_down_vctrl_v = $&vp"
ac lin 1 $f_hz $f_hz
.include $ROOT/benches/chain_lag.ctl
echo "preset_lag_down_deg = $&lag"
.endc
.end
