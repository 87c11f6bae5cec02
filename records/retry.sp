uluquad lock on a retry after a first release outside the capture range

.include $ROOT/spice/uq_gates.sp
.include $ROOT/spice/uq_section.sp
.include $ROOT/spice/uq_chain.sp
.include $ROOT/spice/uq_preset.sp
.include $ROOT/spice/uq_core.sp
.include $ROOT/spice/uluquad.sp
.model uq_seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/uq_seq.vvp"]

.param f_if = {freq}
.param t_wake = 0.5u
.param v_hold = 0.6
.param t_hold = 2u
.param t_stop = {t_wake + t_hold + 4u + 72/f_if}

* SUPPLIES
VDDA vdda 0 pwl(0 0 0.2u {vdd})
VDDD vddd 0 pwl(0 0 0.2u {vddd})

* PD_N WITH A 100 PS EDGE
VPD pd_src 0 pwl(0 0 {t_wake} 0 {t_wake + 100p} {vddd})
RPD pd_src pd_n 100

* FIRST RELEASE FROM V_HOLD
* A bench switch holds the loop node at v_hold, the VCTRL of a chosen chain
* lag, through the first PRESET and a few cycles past its release, so the
* first acquisition starts outside the capture range.
VKICK kick 0 pwl(0 1 {t_wake + t_hold} 1 {t_wake + t_hold + 1n} 0)
VHOLD hold 0 pwl(0 0 0.2u {v_hold})
SKICK hold xdut.vctrl kick 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0.1 ron=100 roff=1e12)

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
save v(vddd) v(pd_n) v(ready) v(tap1) v(tap2) v(tap3) v(tap4) v(xdut.xcore.t0) v(xdut.preset) v(xdut.lag_up) v(xdut.lag_down) v(xdut.rail_hi) v(xdut.rail_lo) v(xdut.vctrl) v(xdut.xcore.vpre) i(vdda) i(vddd)
run
wrdata retry.txt v(vddd) v(pd_n) v(ready) v(tap1) v(tap2) v(tap3) v(tap4) v(xdut.xcore.t0) v(xdut.preset) v(xdut.lag_up) v(xdut.lag_down) v(xdut.rail_hi) v(xdut.rail_lo) v(xdut.vctrl) v(xdut.xcore.vpre) i(vdda) i(vddd)
.endc
.end
