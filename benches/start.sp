uq_bias start-up from supply ramps and power-down cycles

* SUPPLY AND POWER-DOWN
* Slow ramp with PD low, fast ramp after 10 us off, then two 2 us power-down pulses.
vdda vdda 0 pwl 0 0 100u {vdd} 110u {vdd} 110.1u 0 120u 0 120.1u {vdd}
vpd pd 0 pwl 0 0 130u 0 130.002u {vdd} 132u {vdd} 132.002u 0 140u 0 140.002u {vdd} 142u {vdd} 142.002u 0
xbias vdda 0 pd nb pb vcm vpre uq_bias

* LOADS
xcl vcm 0 sky130_fd_pr__cap_mim_m3_1 W=39 L=39 MF=1
xn1 vdda nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 vdda nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 vdda nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 0 pb vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 0 pb vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt1 vdda vpre 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE CURRENT PROBE
xpm pm pb vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrm pm rm 0 sky130_fd_pr__res_high_po_0p35 L=18 mult=1
vim rm 0 0

.control
set num_threads=1
save i(vim)
tran 10n 160u

let iref=i(vim)
let i1=-1
let i2=-1
let i3=-1
let i4=-1
let iop=-1
meas tran i1 avg iref from=104u to=105u
meas tran i2 avg iref from=124u to=125u
meas tran i3 avg iref from=136u to=137u
meas tran i4 avg iref from=146u to=147u
meas tran iop avg iref from=158u to=160u
if i1 <= 0 or i2 <= 0 or i3 <= 0 or i4 <= 0 or iop <= 0
  echo "reference current not measured"
  quit 1
end
let r1=i1/iop
let r2=i2/iop
let r3=i3/iop
let r4=i4/iop
echo "iref_ratio = $&r1"
echo "iref_ratio = $&r2"
echo "iref_ratio = $&r3"
echo "iref_ratio = $&r4"
.endc
.end
