uq chain supply current in power-down

.include $ROOT/spice/uq_section.sp
.include $ROOT/spice/uq_chain.sp

.param t_down = 0.5u
.param t_stop = {t_down + 1.5u}

* SUPPLIES
* The chain has a supply of its own so that its current is measured alone.
VDDA vdda 0 dc {vdd}
VDDB vddb 0 dc {vdd}

* POWER-DOWN, 100 PS EDGE
VPD pd_src 0 pwl(0 0 {t_down} 0 {t_down + 100p} {vdd})
RPD pd_src pd 100
XBIAS vddb 0 pd 0 nb pb vcm vcmok uq_bias
CWNB nb 0 40f
CWVCM vcm 0 40f

* VCTRL
* Held near the 20 MHz lock point, then pulled to VSSA as the pump does in power-down.
VCTL vctl_src 0 pwl(0 0.65 {t_down} 0.65 {t_down + 10n} 0)
RCTL vctl_src vctrl 1k
XCL vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1

* INPUT COUPLING AS IN THE CORE
VIF if_src 0 dc 0.9
RIF if_src if_in 1k
XCIN inb if_in sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1
XRB1 inb inbias 0 sky130_fd_pr__res_high_po_0p35 L=110 mult=1
XRB2 inbias vcm 0 sky130_fd_pr__res_high_po_0p35 L=110 mult=1
XCB inbias 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1

* CHAIN WITH TAP LOADS
XCHAIN inb t0 t1 t2 t3 t4 vcm vctrl nb pd vdda 0 uq_chain
XDREF t0 pd vdda 0 uq_zcd_dummy
XDBACK t4 pd vdda 0 uq_zcd_dummy
XMIX1 t1 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX2 t2 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX3 t3 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX4 t4 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

.tran 1n {t_stop} 0 5n

.control
set num_threads=1
save i(vdda) v(vctrl) v(nb) v(vcm)
run

* CURRENTS
* Locked current before PD rises, and the power-down current over the last
* third of the 1.5 us that the wake bench holds PD_N low.
let ichain = -i(vdda)
meas tran ion avg ichain from=0.3u to=0.5u
meas tran ipd avg ichain from=1.5u to=2u
meas tran vctrl_pd avg v(vctrl) from=1.5u to=2u
meas tran nb_pd avg v(nb) from=1.5u to=2u
if ion < 100u
  echo "chain_pd: chain was not biased before power-down"
  quit 1
end
if vctrl_pd > 0.05 or nb_pd > 0.05
  echo "chain_pd: tails were not pulled off"
  quit 1
end
let ion_ua = ion * 1e6
let ipd_ua = ipd * 1e6
echo "chain_on_ua = $&ion_ua"
echo "chain_pd_ua = $&ipd_ua"
quit
.endc
.end
