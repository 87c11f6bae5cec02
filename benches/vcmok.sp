uq_bias VCM-ok hold: time from PD to VCMOK, VCM error at VCMOK, timer bound and clear

.include $ROOT/spice/uq_gates.sp

.param t_pd = 0.5u
.param t_clr = 30u
.param t_clr_end = {t_clr + 0.3u}
.param t_sleep = 31.5u
.csparam vth = {vdd/2}
.csparam t_clr = {t_clr}
.csparam t_clr_end = {t_clr_end}

* SUPPLIES
VDDA vdda 0 pwl(0 0 0.1u {vdd})
VDDD vddd 0 pwl(0 0 0.1u {vddd})

* POWER-DOWN
* PD_N on VDDD through 100 ohm into the core's own level inverter, low again
* at the end for the power-down current.
VPD pd_src 0 pwl(0 0 {t_pd} 0 {t_pd + 100p} {vddd} {t_sleep} {vddd} {t_sleep + 100p} 0)
RPD pd_src pd_n 100
XPDA pd_n pd vdda 0 uq_inv

* CLEAR PULSE ON VDDA
* Stands for the supply monitor's inverter once VCMOK has risen.
VCLR clr_src 0 pwl(0 0 {t_clr} 0 {t_clr + 100p} {vdd} {t_clr_end} {vdd} {t_clr_end + 100p} 0)
RCLR clr_src clr_in 100
XCLRI clr_in clr_b vdda 0 uq_inv
XCLR clr_b clr vdda 0 uq_inv

XBIAS vdda 0 pd clr nb pb vcm vcmok uq_bias

* VCMOK LOAD
* The core buffers VCMOK on VDDD.
XVOK vcmok vcmok_d vddd 0 uq_buf2

* NB AND PB LOADS
* Gate and wire capacitance that the extracted chain, uq_cp and uq_preset put
* on NB and PB, from an .ac run of those blocks at tt with the nodes held at
* their operating points (100 kHz and 1 MHz agree), plus the core's 40 fF.
CNB nb 0 5.28p
CPB pb 0 0.34p

* VCM LOAD
* The four sections' input gates and the core's 40 fF wire load, from the same
* .ac run (1.35 pF on VCM at 100 kHz, of which 0.5 pF is the dummy-section MIM
* and a fifth of the rest the dummy section's gates).
CVCM vcm 0 0.72p

* Dummy-section filter of uq_chain.
XRF1 vcm vcmf1 0 sky130_fd_pr__res_high_po_0p35 L=55 mult=1
XRF2 vcmf1 vcmf2 0 sky130_fd_pr__res_high_po_0p35 L=55 mult=1
XRF3 vcmf2 vcmf3 0 sky130_fd_pr__res_high_po_0p35 L=55 mult=1
XRF4 vcmf3 vcm5 0 sky130_fd_pr__res_high_po_0p35 L=55 mult=1
XCF vcm5 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1
CVCM5 vcm5 0 0.17p

* Input bias network of uq_core, with PRESET high while the sequencer is held
* in reset, so that INBIAS is switched onto VCM.
XRB2 inbias vcm 0 sky130_fd_pr__res_high_po_0p35 L=110 mult=1
XCB inbias 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1
XPC inbias vcm preset preset_b vdda 0 uq_tgate
RPRESET vddd preset 100
XPREB preset preset_b vddd 0 uq_inv
XRB1 inb inbias 0 sky130_fd_pr__res_high_po_0p35 L=110 mult=1
XCIN inb if_in sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1
CWINB inb 0 10f
VIF if_src 0 dc 0.9
RIF if_src if_in 1k

.options klu

.control
set num_threads=1
save v(pd) v(clr) v(vcm) v(vcmok) v(xbias.set) v(xbias.tout) v(xbias.vcml) i(vdda)

* The step is capped at 2 ns, which halves the run against the 1 ns cap that
* tran takes by default. Against a 0.5 ns cap, in seven runs at tt and ss, the
* timed figures moved by up to 1.5 ns with it (0.4 ns with 1 ns), and the VCM
* error by up to 0.5 mV with either.
tran 1n 35u 0 2n

let stop_us = 35
let t_fall = -1
let t_ok = -1
let t_set = -1
let t_timer = -1
let t_clr_fall = -1
let t_clr_ok = -1
let t_clr_drop = -1
meas tran t_fall when v(pd)=$&vth fall=1
meas tran t_ok when v(vcmok)=$&vth rise=1
meas tran t_set when v(xbias.set)=$&vth rise=1
meas tran t_timer when v(xbias.tout)=$&vth rise=1
meas tran vcm_final avg v(vcm) from=29.5u to=30u
meas tran idd avg i(vdda) from=29u to=30u
meas tran ipd avg i(vdda) from=34u to=35u
meas tran t_clr_drop when v(vcmok)=$&vth fall=1 td=$&t_clr
meas tran t_clr_fall when v(clr)=$&vth fall=1 td=$&t_clr
meas tran t_clr_ok when v(vcmok)=$&vth rise=1 td=$&t_clr_end

* PD TO VCMOK
if t_fall < 0
  echo "PD never fell"
  quit 1
end
if t_ok > t_fall
  let vcmok_us = (t_ok - t_fall)*1e6
  meas tran vcm_ok find v(vcm) at=$&t_ok
  let vcm_error_mv = (vcm_ok - vcm_final)*1e3
else
  let vcmok_us = stop_us
  let vcm_error_mv = -1000
end
echo "vcmok_us = $&vcmok_us"
echo "vcm_error_mv = $&vcm_error_mv"
echo "vcm_final_v = $&vcm_final"

* COMPARATOR TRIP BELOW THE FINAL VCM
if t_set > t_fall
  meas tran vcm_set find v(vcm) at=$&t_set
  meas tran vcml_set find v(xbias.vcml) at=$&t_set
  let vcm_trip_mv = (vcm_final - vcm_set)*1e3
  let comp_offset_mv = (vcm_set - vcml_set)*1e3
else
  let vcm_trip_mv = -1000
  let comp_offset_mv = -1000
end
echo "vcm_trip_mv = $&vcm_trip_mv"
echo "comp_offset_mv = $&comp_offset_mv"

* TIMER BOUND
if t_timer > t_fall
  let timer_us = (t_timer - t_fall)*1e6
else
  let timer_us = stop_us
end
echo "timer_us = $&timer_us"

* CLEAR
if t_clr_drop > 0 and t_clr_fall > 0 and t_clr_ok > t_clr_fall
  let clr_drop_ns = (t_clr_drop - $&t_clr)*1e9
  let clr_vcmok_us = (t_clr_ok - t_clr_fall)*1e6
else
  let clr_drop_ns = stop_us*1e3
  let clr_vcmok_us = stop_us
end
echo "clr_drop_ns = $&clr_drop_ns"
echo "clr_vcmok_us = $&clr_vcmok_us"

* SUPPLY CURRENT
let idd_ua = -idd*1e6
let ipd_ua = -ipd*1e6
echo "idd_ua = $&idd_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
