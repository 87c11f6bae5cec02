uluquad core locked at one mismatch sample

.include $ROOT/spice/uq_gates.sp
.include $ROOT/spice/uq_section.sp
.include $ROOT/spice/uq_chain.sp
.include $ROOT/spice/uq_preset.sp
.include $ROOT/spice/uq_core.sp

.param f_if = {freq}
.csparam f_if = {f_if}
* From the lock point VCTRL settles within 0.6 us and then wanders by under a
* millivolt, so the figures come from the 8 cycles after 1 us.
.param t_stop = {1u + 8/f_if}

* SUPPLIES
VDDA vdda 0 pwl(0 {vdd} 1 {vdd})
VDDD vddd 0 pwl(0 {vddd} 1 {vddd})

* SEQUENCER OUTPUTS AT THEIR LOCKED VALUES
* PFD_ARM rises after 50 ns so that the release flop sees it from reset.
VPD pd_n 0 dc {vddd}
VPRESET preset 0 dc 0
VARM arm_src 0 pwl(0 0 50n 0 50.1n {vddd})
RARM arm_src arm 100

* VCTRL HOLD FOR THE LOCK-POINT SEARCH
* RCTL holds VCTRL through the search and the transient's operating point, and
* is opened 1 ns into the transient.
VCTL vctl_src 0 dc 0.8
RCTL vctl_src vctrl 1

* IF SOURCE FROM 1 KOHM
VIF if_src 0 sin(0.9 0.05 {f_if}) ac 1
RIF if_src if_in 1k

* MIXER LOADS
CT1 tap1 0 100f
CT2 tap2 0 100f
CT3 tap3 0 100f
CT4 tap4 0 100f

XCORE if_in tap1 tap2 tap3 tap4 pd_n preset arm ref_clk los lock_err 0 0 rail_hi rail_lo vctrl vdda 0 vddd 0 uq_core

.options klu
* A step over about 0.5 ns lets the window flop's latches pass through each
* other on one time point, which reads as a false LOCK_ERR at 12 MHz.
.param t_step = {min(1/(f_if*100), 0.5n)}
.tran {t_step} {t_stop} 0 {t_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xcore.t0) v(tap1) v(tap2) v(tap3) v(tap4) v(vctrl) v(lock_err) v(ref_clk)

set f_hz = "$&f_if"
.include $ROOT/benches/lock_point.ctl

* CLOSED LOOP FROM THE LOCK POINT
alter vctl dc = $vlock

* LOCK_ERR COUNT AT 12 MHZ
* A tighter truncation error puts more time points on the detector and
* window-flop edges. With the default, a clean lock at 12 MHz read one lone
* LOCK_ERR cycle. The 20 MHz samples count no LOCK_ERR row and keep the default.
if f_if lt 15e6
  option trtol=1
end
stop when time > 1n
run
alter rctl = 1e12
delete all
resume
wrdata mc.txt v(xcore.t0) v(tap1) v(tap2) v(tap3) v(tap4) v(vctrl) v(lock_err) v(ref_clk)
.endc
.end
