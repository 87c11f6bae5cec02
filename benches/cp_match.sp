uq_cp up/down match and preset settle

.include $ROOT/spice/uq_preset.sp

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpdb pdb 0 0
xbias vdda 0 pdb 0 nb pb vcm vcmok uq_bias
xpreset vdda 0 pdb nb pb vpre 0 vddd uq_preset

* LOGIC DRIVE
* Each input comes from an inverter on VDDD, as in the core.
.subckt drv in out vddd
xp out in vddd vddd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
vupn upn 0 pwl 0 {vddd} 1u {vddd} 1.0001u 0 2u 0 2.0001u {vddd} 4u {vddd} 4.0001u 0 5u 0 5.0001u {vddd} 7u {vddd} 7.0001u 0 8u 0 8.0001u {vddd}
vdnn dnn 0 pwl 0 {vddd} 2u {vddd} 2.0001u 0 3u 0 3.0001u {vddd} 5u {vddd} 5.0001u 0 6u 0 6.0001u {vddd} 8u {vddd} 8.0001u 0 9u 0 9.0001u {vddd}
xd1 upn up vddd drv
xd2 up upb vddd drv
xd3 dnn dn vddd drv
xd4 dn dnb vddd drv

* PUMP WITH VCTRL HELD
vpr pr 0 0
vpd pd 0 0
vctrl vc 0 pwl 0 0.5 3u 0.5 3.05u 0.8 6u 0.8 6.05u 1.1 9u 1.1
vmeas vc vctrl 0
xcp up upb dn dnb pr vpre vctrl nb pb pd vdda 0 uq_cp

* TAIL UNIT REFERENCE
vtu tud 0 0.9
xtu tud vc 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PRESET SETTLE ON THE LOOP CAP
* Up from VSSA after power-down at 10 us, then down from VDDA at 12 us.
vpd2 pd2 0 pwl 0 {vdd} 10u {vdd} 10.0001u 0
vpr2 pr2n 0 pwl 0 {vddd} 10u {vddd} 10.0001u 0 11.5u 0 11.5001u {vddd}
xd5 pr2n pr2 vddd drv
xcp2 0 vddd 0 vddd pr2 vpre vctrl2 nb pb pd2 vdda 0 uq_cp
xcl vctrl2 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
vpr3 pr3n 0 pwl 0 {vddd} 12u {vddd} 12.0001u 0
xd6 pr3n pr3 vddd drv
xcp3 0 vddd 0 vddd pr3 vpre vctrl3 nb pb pd vdda 0 uq_cp
xcl3 vctrl3 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
.ic v(vctrl3)={vdd}

.control
set num_threads=1
save i(vmeas) i(vtu) v(vctrl2) v(vctrl3) v(vpre)
tran 1n 13.5u

* pump current is the change from the idle level in each window
let ipump=-i(vmeas)
let itail=-i(vtu)
meas tran iu1 avg ipump from=1.6u to=1.95u
meas tran id1 avg ipump from=2.6u to=2.95u
meas tran i01 avg ipump from=0.6u to=0.95u
meas tran it1 avg itail from=0.6u to=0.95u
meas tran iu2 avg ipump from=4.6u to=4.95u
meas tran id2 avg ipump from=5.6u to=5.95u
meas tran i02 avg ipump from=3.6u to=3.95u
meas tran it2 avg itail from=3.6u to=3.95u
meas tran iu3 avg ipump from=7.6u to=7.95u
meas tran id3 avg ipump from=8.6u to=8.95u
meas tran i03 avg ipump from=6.6u to=6.95u
meas tran it3 avg itail from=6.6u to=6.95u
let tset=-1
let tdown=-1
meas tran vfin find v(vctrl2) at=11.45u
let e=abs(v(vctrl2)-vfin)
meas tran tset when e=10m cross=LAST from=10u to=11.45u
meas tran vfin3 find v(vctrl3) at=13.45u
let e3=abs(v(vctrl3)-vfin3)
meas tran tdown when e3=10m cross=LAST from=12u to=13.45u

let up1=iu1-i01
let dn1=i01-id1
let up2=iu2-i02
let dn2=i02-id2
let up3=iu3-i03
let dn3=i03-id3
if tset < 10u or tdown < 12u
  echo "preset settle not found"
  quit 1
end
if vfin3 > vfin + 10m or vfin3 < vfin - 10m
  echo "VPRE moved between the two presets"
  quit 1
end
if up1 <= 0 or dn1 <= 0 or up2 <= 0 or dn2 <= 0 or up3 <= 0 or dn3 <= 0
  echo "pump current has the wrong sign"
  quit 1
end
let m1=200*abs(up1-dn1)/(up1+dn1)
let m2=200*abs(up2-dn2)/(up2+dn2)
let m3=200*abs(up3-dn3)/(up3+dn3)
let mism=m1
if m2 > mism
  let mism=m2
end
if m3 > mism
  let mism=m3
end
let r1=(up1+dn1)/(2*it1)
let r2=(up2+dn2)/(2*it2)
let r3=(up3+dn3)/(2*it3)
let ts=(tset-10.0001u)*1e9
let tsd=(tdown-12.0001u)*1e9
echo "cp_mismatch_pct = $&mism"
echo "cp_mismatch_0p5_pct = $&m1"
echo "cp_mismatch_0p8_pct = $&m2"
echo "cp_mismatch_1p1_pct = $&m3"
let iu05=1e6*(up1+dn1)/2
let iu08=1e6*(up2+dn2)/2
let iu11=1e6*(up3+dn3)/2
echo "cp_current_0p5_ua = $&iu05"
echo "cp_current_0p8_ua = $&iu08"
echo "cp_current_1p1_ua = $&iu11"
echo "cp_ratio_0p8 = $&r2"
echo "cp_ratio_1p1 = $&r3"
echo "vpre_settle_ns = $&ts"
echo "vpre_settle_ns = $&tsd"
.endc
.end
