uluquad supply rejection with VCTRL held at the lock point

.include $ROOT/spice/uq_gates.sp
.include $ROOT/spice/uq_section.sp
.include $ROOT/spice/uq_chain.sp
.include $ROOT/spice/uq_preset.sp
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

XCORE if_in tap1 tap2 tap3 tap4 pd_n preset arm ref_clk los lock_err 0 0 rail_hi rail_lo vctrl vdda 0 vddd 0 uq_core

.options klu

.control
set num_threads=1
save v(xcore.t0) v(tap1) v(tap2) v(tap3) v(tap4) v(vctrl)

set f_hz = "$&f_if"
.include $ROOT/benches/lock_point.ctl

* REJECTION AT 1 MHZ
alter vctl dc = $vlock
alter @vif[acmag] = 0
alter @vdda[acmag] = 1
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
