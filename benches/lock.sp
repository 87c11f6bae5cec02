uluquad lock from power-up

.include $ROOT/spice/uq_gates.sp
.include $ROOT/spice/uq_section.sp
.include $ROOT/spice/uq_chain.sp
.include $ROOT/spice/uq_preset.sp
.include $ROOT/spice/uq_core.sp
.include $ROOT/spice/uluquad.sp
.model uq_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/uq_seq.vvp"]

.param f_if = {freq}
.param if_vpp = 0.1
.param t_wake = 0.5u
.param t_stop = {t_wake + 4.5u + 12/f_if}
.csparam f_if = {f_if}
.csparam t_stop = {t_stop}
.csparam vth = {vddd/2}

* SUPPLIES
VDDA vdda 0 pwl(0 0 0.2u {vdd})
VDDD vddd 0 pwl(0 0 0.2u {vddd})

* PD_N WITH A 100 PS EDGE
VPD pd_src 0 pwl(0 0 {t_wake} 0 {t_wake + 100p} {vddd})
RPD pd_src pd_n 100

* IF SOURCE, 100 MVPP FROM 1 KOHM UNLESS SET
VIF if_src 0 sin(0.9 {if_vpp/2} {f_if})
RIF if_src if_in 1k

* MIXER LOADS
CT1 tap1 0 100f
CT2 tap2 0 100f
CT3 tap3 0 100f
CT4 tap4 0 100f

XDUT if_in tap1 tap2 tap3 tap4 pd_n ready vdda 0 vddd 0 uluquad

.options klu
* A step over 0.5 ns lets the window flop's latches pass through each
* other on one time point, which reads as a false LOCK_ERR at 12 MHz.
.param t_step = {min(1/(f_if*100), 0.5n)}
.tran {t_step} {t_stop} 0 {t_step}

.control
set num_threads=1

set wr_singlescale
set wr_vecnames
option numdgt=9
save v(vddd) v(pd_n) v(ready) v(tap1) v(tap2) v(tap3) v(tap4) v(xdut.xcore.t0) v(xdut.preset) v(xdut.vctrl) v(xdut.xcore.vpre) i(vdda) i(vddd)

* END 10 CYCLES AFTER READY
* READY is held low until PD_N rises, so its first rise is the lock. A run
* without READY goes on to t_stop.
stop when v(ready) > $&vth
run
let t_ready = time[length(time)-1]
if t_ready < t_stop
  let t_end = t_ready + 10/f_if
  delete all
  stop when time > $&t_end
  resume
end
wrdata lock.txt v(vddd) v(pd_n) v(ready) v(tap1) v(tap2) v(tap3) v(tap4) v(xdut.xcore.t0) v(xdut.preset) v(xdut.vctrl) v(xdut.xcore.vpre) i(vdda) i(vddd)
.endc
.end
