uluquad power-down and wake-up from lock

.include $ROOT/spice/uq_gates.sp
.include $ROOT/spice/uq_section.sp
.include $ROOT/spice/uq_chain.sp
.include $ROOT/spice/uq_preset.sp
.include $ROOT/spice/uq_core.sp
.include $ROOT/spice/uluquad.sp
.model uq_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/uq_seq.vvp"]

.param f_if = {freq}
.param t_first = 0.5u
.param t_sleep = {t_first + 4.5u}
.param t_asleep = 3.5u
.param t_wake = {t_sleep + t_asleep}
.param t_stop = {t_wake + 4.5u + 12/f_if}
.csparam f_if = {f_if}
.csparam t_first = {t_first}
.csparam t_sleep = {t_sleep}
.csparam t_asleep = {t_asleep}
.csparam t_wake = {t_wake}
.csparam t_stop = {t_stop}
.csparam v_logic = {vddd}
.csparam vth = {vddd/2}

* SUPPLIES
VDDA vdda 0 pwl(0 0 0.2u {vdd})
VDDD vddd 0 pwl(0 0 0.2u {vddd})

* PD_N: LOCK, POWER-DOWN, WAKE-UP, 100 PS EDGES
VPD pd_src 0 pwl(0 0 {t_first} 0 {t_first + 100p} {vddd} {t_sleep} {vddd} {t_sleep + 100p} 0 {t_wake} 0 {t_wake + 100p} {vddd})
RPD pd_src pd_n 100

* IF SOURCE, 100 MVPP FROM 1 KOHM
VIF if_src 0 sin(0.9 0.05 {f_if})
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

* POWER-DOWN 10 CYCLES AFTER THE FIRST READY
* PD_N falls once the first lock has held for 10 cycles instead of at t_sleep,
* and rises t_asleep later. A run without READY before t_sleep keeps the
* source's own times and goes on to t_stop.
let t_up = t_wake
stop when v(ready) > $&vth
run
let t_lock = time[length(time)-1]
if t_lock < t_sleep
  let t_down = t_lock + 10/f_if
  let t_down_end = t_down + 100p
  let t_up = t_down + t_asleep
  let t_up_end = t_up + 100p
  let t_first_end = t_first + 100p
  alter @vpd[pwl] = [ 0 0 $&t_first 0 $&t_first_end $&v_logic $&t_down $&v_logic $&t_down_end 0 $&t_up 0 $&t_up_end $&v_logic ]
end

* END 10 CYCLES AFTER THE SECOND READY
* The taps are fitted over the 8 cycles after READY.
if t_lock < t_sleep
  delete all
  stop when time > $&t_up
  resume
  delete all
  stop when v(ready) > $&vth
  resume
  let t_ready = time[length(time)-1]
  if t_ready < t_stop
    let t_end = t_ready + 10/f_if
    delete all
    stop when time > $&t_end
    resume
  end
else
  delete all
  resume
end
wrdata wake.txt v(vddd) v(pd_n) v(ready) v(tap1) v(tap2) v(tap3) v(tap4) v(xdut.xcore.t0) v(xdut.preset) v(xdut.vctrl) v(xdut.xcore.vpre) i(vdda) i(vddd)
.endc
.end
