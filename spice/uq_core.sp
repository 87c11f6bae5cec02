* VCTRL is a pin so that a testbench can hold or preset it.

.subckt uq_core IF_IN TAP1 TAP2 TAP3 TAP4 PD_N PRESET PFD_ARM REF_CLK LOS LOCK_ERR LAG_UP LAG_DOWN RAIL_HI RAIL_LO VCTRL VDDA VSSA VDDD VSSD

* POWER-DOWN LEVELS
* PD_N arrives on VDDD; the analog blocks take PD on VDDA, uq_los on VDDD.
XPDA PD_N PD VDDA VSSA uq_inv
XPDD PD_N PD_D VDDD VSSD uq_inv

* SUPPLY MONITOR
* UV clears the VCM-ok latch while either supply is low, and with it holds LOS.
XSUP VDDA VDDD VSSA PD UV uq_supmon

* REFERENCE
XBIAS VDDA VSSA PD UV NB PB VCM VCMOK uq_bias
XLAGD LAG_DOWN LAG_DOWN_B VDDD VSSD uq_inv
XPRESET VDDA VSSA PD NB PB VPRE LAG_UP LAG_DOWN_B uq_preset

* INPUT COUPLING
* INB is biased from VCM through two RC sections. A single Rb to VCM carried the
* IF current into VCM, which every section OTA uses as its reference.
XCIN INB IF_IN sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1 $ 2 pF, bottom plate on the driven pin
XRB1 INB INBIAS VSSA sky130_fd_pr__res_high_po_0p35 L=110 mult=1 $ 110 kohm, 0.7 MHz corner with Cin
XRB2 INBIAS VCM VSSA sky130_fd_pr__res_high_po_0p35 L=110 mult=1 $ 110 kohm, isolates VCM
XCB INBIAS VSSA sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 $ 2 pF, shunts the IF current that Rb carries
* The second section settles in microseconds, so PRESET shorts it to VCM. INB
* itself is left to settle through XRB1 (0.22 us), so the IF still reaches the
* chain while VCTRL is preset.
XPREB PRESET PRESET_B VDDD VSSD uq_inv
XPC INBIAS VCM PRESET PRESET_B VDDA VSSA uq_tgate

* CHAIN
* The pins take the chain nodes in lag order: TAP1 = T3, TAP2 = T2, TAP3 = T1, TAP4 = T4.
XCHAIN INB T0 TAP3 TAP2 TAP1 TAP4 VCM VCTRL NB PD VDDA VSSA uq_chain
XZREF T0 REF_RAW PD VDDA VDDD VSSA VSSD uq_zcd
XZBACK TAP4 BACK_RAW PD VDDA VDDD VSSA VSSD uq_zcd

* CLOCK BUFFERS
* REF and BACK get identical buffers so that the PFD sees equal loads.
XREFB REF_RAW REF_CLK VDDD VSSD uq_buf2
XBACKB BACK_RAW BACK_SPARE VDDD VSSD uq_buf2
XBACKL BACK_RAW BACK_LOAD VDDD VSSD uq_inv $ matches the uq_los input on REF
XLOS REF_RAW PD_D LOS_RAW VDDD VSSD uq_los

* SEQUENCER HOLD
* LOS also stands until the VCM-ok hold ends, which the supply monitor
* restarts, so the 12 PRESET cycles start with VCM within 10 mV of its target.
XVOK VCMOK VCMOK_D VDDD VSSD uq_buf2
XLOSB LOS_RAW LOS_RB VDDD VSSD uq_inv
XLOSG LOS_RB VCMOK_D LOS VDDD VSSD uq_nand2

* LOOP
XPFD REF_RAW BACK_RAW PFD_ARM VCTRL NB UP UPB DN DNB LOCK_ERR VDDD VSSD VSSA uq_pfd
XCP UP UPB DN DNB PRESET VPRE VCTRL NB PB PD VDDA VSSA uq_cp
XCL1 VCTRL VSSA sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 $ half of the 10 pF loop cap
XCL2 VCTRL VSSA sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 $ other half

* VCTRL RAILS
* A failed acquisition pumps VCTRL to one rail, and the sequencer retries
* from the side that the rail names.
XRAIL VCTRL PB PD RAIL_HI_A RAIL_LO_A VDDA VSSA uq_rail
XRHI RAIL_HI_A RAIL_HI VDDD VSSD uq_buf2
XRLO RAIL_LO_A RAIL_LO VDDD VSSD uq_buf2

* WIRE LOADS
CW_INB INB VSSA 10f
CW_REF REF_RAW VSSD 15f
CW_BACK BACK_RAW VSSD 15f
CW_UP UP VSSD 5f
CW_DN DN VSSD 5f
CW_VCTRL VCTRL VSSA 40f
CW_NB NB VSSA 40f
CW_VCM VCM VSSA 40f
CW_LOCK LOCK_ERR VSSD 5f
.ends
