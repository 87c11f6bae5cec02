uq_bias start-up inside the core from supply ramps, supply order and power-down cycles

.include $ROOT/spice/uq_gates.sp
.include $ROOT/spice/uq_section.sp
.include $ROOT/spice/uq_chain.sp
.include $ROOT/spice/uq_preset.sp
.include $ROOT/spice/uq_core.sp

* SUPPLIES
* VDDD first, then a 20 us VDDA ramp with PD_N high; VDDA off and a 1 us ramp;
* VDDD off, then back while VDDA is up; two 2 us PD_N pulses.
* Each powered hold is kept short, because the idle core costs about twenty
* times the time steps of a switched-off one.
VDDA vdda 0 dc {vdd} pwl(0 0 5u 0 25u {vdd} 29u {vdd} 29.1u 0 39u 0 40u {vdd})
VDDD vddd 0 dc {vddd} pwl(0 0 1u {vddd} 45u {vddd} 45.1u 0 55u 0 55.2u {vddd})

* PD_N FOLLOWS VDDD, WITH TWO PULSES
VPD pd_src 0 dc {vddd} pwl(0 0 1u {vddd} 45u {vddd} 45.1u 0 55u 0 55.2u {vddd} 60u {vddd} 60.1u 0 62u 0 62.1u {vddd} 67u {vddd} 67.1u 0 69u 0 69.1u {vddd})
RPD pd_src pd_n 100

* SEQUENCER IN RESET
RPRESET vddd preset 100
RARM arm 0 100

* IF HELD AT ITS SOURCE LEVEL
VIF if_src 0 dc 0.9
RIF if_src if_in 1k

* MIXER LOADS
CT1 tap1 0 100f
CT2 tap2 0 100f
CT3 tap3 0 100f
CT4 tap4 0 100f

XCORE if_in tap1 tap2 tap3 tap4 pd_n preset arm ref_clk los lock_err 0 0 rail_hi rail_lo vctrl vdda 0 vddd 0 uq_core

* REFERENCE CURRENT PROBE
* A PB unit copies Iref into a short to ground.
XPM probe xcore.pb vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VIM probe 0 0.6

.options klu
.nodeset v(xcore.nb)=0.6

.control
set num_threads=1
save i(vim) v(vdda) v(vddd) v(pd_n)

* FORCED START
* The operating point at full supply, steered onto the running state.
op
let iop = i(vim)
let iop_ua = iop*1e6
echo "iref_op_ua = $&iop_ua"
if iop < 1u
  echo "forced start found no reference current"
  quit 1
end
set iop_value = "$&iop"
destroy all

tran 20n 74u
let iop = $iop_value
let iref = i(vim)
let i1 = -1
let i2 = -1
let i3 = -1
let i4 = -1
let i5 = -1
meas tran i1 avg iref from=27u to=29u
meas tran i2 avg iref from=44u to=45u
meas tran i3 avg iref from=59u to=60u
meas tran i4 avg iref from=66u to=67u
meas tran i5 avg iref from=73u to=74u
let r = vector(5)
let r[0] = i1/iop
let r[1] = i2/iop
let r[2] = i3/iop
let r[3] = i4/iop
let r[4] = i5/iop
let k = 0
while k lt 5
  let x = r[k]
  echo "iref_ratio = $&x"
  let k = k + 1
end

* START TIME
* From each enabling edge to the last entry into a 5% band around the forced start.
let band = abs(iref/iop - 1)
let ts = vector(4)
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 when band=0.05 cross=last from=29.1u to=45u
meas tran t2 when band=0.05 cross=last from=55.2u to=60u
meas tran t3 when band=0.05 cross=last from=62.1u to=67u
meas tran t4 when band=0.05 cross=last from=69.1u to=74u
if t1 < 0 or t2 < 0 or t3 < 0 or t4 < 0
  echo "a start-up never entered the 5% band"
  quit 1
end
let ts[0] = (t1 - 39u)*1e6
let ts[1] = (t2 - 55.2u)*1e6
let ts[2] = (t3 - 62.1u)*1e6
let ts[3] = (t4 - 69.1u)*1e6
let k = 0
while k lt 4
  let x = ts[k]
  echo "start_us = $&x"
  let k = k + 1
end
.endc
.end
