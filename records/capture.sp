uluquad core released from a chosen chain lag, loop closed

.include $ROOT/spice/uq_gates.sp
.include $ROOT/spice/uq_section.sp
.include $ROOT/spice/uq_chain.sp
.include $ROOT/spice/uq_preset.sp
.include $ROOT/spice/uq_core.sp

.param f_if = {freq}
.csparam f_if = {f_if}
.param lag_start = 540
.csparam lag_start = {lag_start}
.param r_hold = 1
.param v_start = 0.8
.param t_stop = 4u

* SUPPLIES
VDDA vdda 0 pwl(0 {vdd} 1 {vdd})
VDDD vddd 0 pwl(0 {vddd} 1 {vddd})

* SEQUENCER OUTPUTS AT THEIR LOCKED VALUES
VPD pd_n 0 dc {vddd}
VPRESET preset 0 dc 0
VARM arm_src 0 pwl(0 0 50n 0 50.1n {vddd})
RARM arm_src arm 100

* VCTRL HOLD
* r_hold is 1 ohm for the lag search and 1 Tohm in the transient, which starts at v_start.
VCTL vctl_src 0 dc 0.8
RCTL vctl_src vctrl {r_hold}
.ic v(vctrl)={v_start}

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
* A step over 0.5 ns lets the window flop's latches pass through each
* other on one time point, which reads as a false LOCK_ERR at 12 MHz.
.param t_step = {min(1/(f_if*100), 0.5n)}
.tran {t_step} {t_stop} 0 {t_step}

.control
set num_threads=1
option numdgt=9
save v(xcore.t0) v(tap1) v(tap2) v(tap3) v(tap4) v(vctrl) v(lock_err)
set f_hz = "$&f_if"

* VCTRL FOR THE STARTING LAG
* The lag falls as VCTRL rises. A coarse scan brackets lag_start, bisection narrows it.
set vlow = 0
set lag_low = 0
set vhigh = -1
foreach vc 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.70 0.80
  if $vhigh lt 0
    alter vctl dc = $vc
    op
    ac lin 1 $f_hz $f_hz
    .include $ROOT/benches/chain_lag.ctl
    echo "scan $vc lag = $&lag"
    if lag le lag_start
      set vhigh = $vc
      set lag_high = "$&lag"
    else
      set vlow = $vc
      set lag_low = "$&lag"
    end
    destroy all
  end
end
if $vhigh lt 0
  echo "lag_start not reached"
  quit 1
end
let step = 0
while step lt 6
  let mid = ($vlow + $vhigh)/2
  set vmid = "$&mid"
  alter vctl dc = $vmid
  op
  ac lin 1 $f_hz $f_hz
  .include $ROOT/benches/chain_lag.ctl
  if lag gt lag_start
    set vlow = $vmid
    set lag_low = "$&lag"
  else
    set vhigh = $vmid
    set lag_high = "$&lag"
  end
  destroy all
  let step = step + 1
end
let cross = $vlow + ($vhigh - $vlow)*($lag_low - lag_start)/($lag_low - $lag_high)
set vstart = "$&cross"
alter vctl dc = $vstart
op
ac lin 1 $f_hz $f_hz
.include $ROOT/benches/chain_lag.ctl
set start_lag = "$&lag"
destroy all

* CLOSED LOOP
alterparam r_hold = 1e12
alterparam v_start = $vstart
reset
run
meas tran vctrl_end find v(vctrl) at=3.95u
meas tran lock_err_max max v(lock_err) from=3.7u to=4u
set vfinal = "$&vctrl_end"
set lock_err_end = "$&lock_err_max"
destroy all

* CHAIN LAG AT THE FINAL VCTRL
alterparam r_hold = 1
reset
alter vctl dc = $vfinal
op
ac lin 1 $f_hz $f_hz
.include $ROOT/benches/chain_lag.ctl
echo "vctrl_start = $vstart"
echo "start_lag_deg = $start_lag"
echo "vctrl_end = $vfinal"
echo "end_lag_deg = $&lag"
echo "lock_err_end = $lock_err_end"
quit 0
.endc
.end
