uluquad preset settle after a change of the preset select

.include $ROOT/spice/uq_preset.sp

* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pd 0 0
xbias vdda 0 pd 0 nb pb vcm vcmok uq_bias

* SELECT FROM VDDD INVERTERS
* Nominal to 2 us, higher lag to 4 us, lower lag to 6 us, then nominal again.
.subckt drv in out vddd
xp out in vddd vddd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
vupn upn 0 pwl 0 {vddd} 2u {vddd} 2.0001u 0 4u 0 4.0001u {vddd}
vdownn downn 0 pwl 0 0 4u 0 4.0001u {vddd} 6u {vddd} 6.0001u 0
xd1 upn up vddd drv
xd2 downn down_b vddd drv
xpreset vdda 0 pd nb pb vpre up down_b uq_preset

* PUMP IN PRESET ON THE LOOP CAP
vpr prn 0 0
xd3 prn pr vddd drv
xcp 0 vddd 0 vddd pr vpre vctrl nb pb pd vdda 0 uq_cp
xcl vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1

.control
set num_threads=1
save v(vctrl)
tran 1n 8u

let tup=-1
let tdown=-1
let tback=-1
meas tran v0 find v(vctrl) at=1.95u
meas tran vup find v(vctrl) at=3.95u
meas tran vdown find v(vctrl) at=5.95u
meas tran vback find v(vctrl) at=7.95u
let eup=abs(v(vctrl)-vup)
let edown=abs(v(vctrl)-vdown)
let eback=abs(v(vctrl)-vback)
meas tran tup when eup=10m cross=LAST from=2u to=3.95u
meas tran tdown when edown=10m cross=LAST from=4u to=5.95u
meas tran tback when eback=10m cross=LAST from=6u to=7.95u
if tup < 2u or tdown < 4u or tback < 6u
  echo "select settle not found"
  quit 1
end
if vup > v0 - 10m or vdown < v0 + 10m
  echo "the select moved VCTRL the wrong way"
  quit 1
end
let sup=(tup-2.0001u)*1e9
let sdown=(tdown-4.0001u)*1e9
let sback=(tback-6.0001u)*1e9
let step_up=1e3*(vup-v0)
let step_down=1e3*(vdown-v0)
let back=1e3*(vback-v0)
echo "select_up_settle_ns = $&sup"
echo "select_down_settle_ns = $&sdown"
echo "select_back_settle_ns = $&sback"
echo "select_up_step_mv = $&step_up"
echo "select_down_step_mv = $&step_down"
echo "select_back_error_mv = $&back"
.endc
.end
