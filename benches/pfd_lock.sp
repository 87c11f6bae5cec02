PFD window bench, lock point of the chain at {freq}

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param f_if = {freq}
.csparam f_if = {f_if}

* CHAIN AT THE LOCK POINT
* The chain's .ac finds the VCTRL of one turn at {freq}. The wrapper is named
* as the core is so that the lag script finds T0 at xcore.t0, and its loads
* are those of stage_ac.
.subckt lock_chain INB T1 T2 T3 T4 VCM VCTRL NB PD VDDA VSSA
XCHAIN INB T0 T1 T2 T3 T4 VCM VCTRL NB PD VDDA VSSA uq_chain
XDREF T0 PD VDDA VSSA uq_zcd_dummy
XDBACK T4 PD VDDA VSSA uq_zcd_dummy
XMIX1 T1 VSSA sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX2 T2 VSSA sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX3 T3 VSSA sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX4 T4 VSSA sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
.ends

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vpd pd 0 0
XBIAS vdda 0 pd 0 nb pb vcm vcmok uq_bias
Cnb nb 0 40f
Cvcm vcm 0 40f
VIN in_src 0 dc 1.1 ac 1
RIN in_src inb 1k
XCORE inb tap3 tap2 tap1 tap4 vcm vctrl nb pd vdda 0 lock_chain

* VCTRL
* Held from a source through 1 Mohm, with the loop capacitors and wire load of
* the window deck, so that both decks see the same node.
Vctl vctl_src 0 dc 0.6
Rctl vctl_src vctrl 1meg
XCL1 vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XCL2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
Cwctl vctrl 0 40f

.control
set num_threads=1

* INPUT AT VCM
op
let vcm_dc = v(vcm)
if vcm_dc < 0.5
  echo "VCM did not start"
  quit 1
end
alter vin dc = vcm_dc
destroy all

* LOCK POINT
set f_hz = "$&f_if"
.include $ROOT/benches/lock_point.ctl

* HANDOVER
* The window deck reads the lock point from the run's folder.
echo ".param vctrl_lock = $vlock" > lock_point.inc
quit 0
.endc
.end
