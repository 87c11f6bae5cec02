Detector and PFD supply current on VDDD in power-down

.include $ROOT/spice/uq_preset.sp

.csparam vth={vddd/2}

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vpd pd 0 {vdd}
XBIAS vdda 0 pd 0 nb pb vcm vcmok uq_bias
Cnb nb 0 1p
Cpb pb vdda 1p

* TAPS
* The IF may still be present while the macro is powered down.
Vsig src vcm sin(0 43m {freq} 0)
Rtap1 src in1 1k
Rtap2 src in2 1k
Cmixer1 in1 0 100f
Cmixer2 in2 0 100f

* DETECTORS, PFD AND PUMP SWITCH LOAD
X1 in1 ref pd vdda vddd 0 0 uq_zcd
X2 in2 back pd vdda vddd 0 0 uq_zcd
Varm arms 0 0
Rarm arms arm 200
XPFD ref back arm vctrl nb up upb dn dnb lock_err vddd 0 0 uq_pfd
Cup up 0 4f
Cupb upb 0 4f
Cdn dn 0 4f
Cdnb dnb 0 4f
Clock lock_err 0 3f

* PUMP AND LOOP CAP
* The pump holds VCTRL at VSSA in power-down, as in the core. The sequencer
* holds PRESET high while PD_N is low.
XPRESET vdda 0 pd nb pb vpre 0 vddd uq_preset
Vpreset preset 0 {vddd}
XCP up upb dn dnb preset vpre vctrl nb pb pd vdda 0 uq_cp
XCL1 vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XCL2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
Cwctl vctrl 0 40f

.control
set num_threads=1
save i(Vddd) v(ref) v(back)
tran 100p 400n
meas tran iddd avg i(Vddd) from=300n to=400n
meas tran vref find v(ref) at=400n
meas tran vback find v(back) at=400n
if vref < vth or vback < vth
  echo "detector output not parked high"
  quit 1
end
let pd_iddd_ua = -iddd*1e6
echo "pd_iddd_ua = $&pd_iddd_ua"
quit 0
.endc
.end
