.subckt uluquad IF_IN TAP1 TAP2 TAP3 TAP4 PD_N READY VDDA VSSA VDDD VSSD
XCORE IF_IN TAP1 TAP2 TAP3 TAP4 PD_N PRESET PFD_ARM REF_CLK LOS LOCK_ERR LAG_UP LAG_DOWN RAIL_HI RAIL_LO VCTRL VDDA VSSA VDDD VSSD uq_core

* SEQUENCER RESET
XLOSB LOS LOS_B VDDD VSSD uq_inv
XRSTB PD_N LOS_B RST_B VDDD VSSD uq_nand2
XRST RST_B RST_N VDDD VSSD uq_inv

* BRIDGE INPUTS
XCLKI REF_CLK CLK_IN VDDD VSSD uq_buf2
XRSTI RST_N RST_IN VDDD VSSD uq_buf2
XERRI LOCK_ERR ERR_IN VDDD VSSD uq_buf2
XHII RAIL_HI HI_IN VDDD VSSD uq_buf2
XLOI RAIL_LO LO_IN VDDD VSSD uq_buf2
ADC [CLK_IN RST_IN ERR_IN HI_IN LO_IN] [D_CLK D_RST D_ERR D_HI D_LO] uq_adc

* SEQUENCER
* The testbench gives the model uq_seq_cosim, which names the compiled uq_seq.
ASEQ [D_CLK D_RST D_ERR D_HI D_LO] [D_PRESET D_ARM D_READY D_UP D_DOWN] uq_seq_cosim

* BRIDGE OUTPUTS
ADAC [D_PRESET D_ARM D_READY D_UP D_DOWN] [PRESET_OUT ARM_OUT READY_OUT UP_OUT DOWN_OUT] uq_dac
XPRESETO PRESET_OUT PRESET VDDD VSSD uq_buf2
XARMO ARM_OUT PFD_ARM VDDD VSSD uq_buf2
XUPO UP_OUT LAG_UP VDDD VSSD uq_buf2
XDOWNO DOWN_OUT LAG_DOWN VDDD VSSD uq_buf2

* READY GATE
* PD_N and LOS hold READY low in the output stage itself, because the bridge
* output is undefined while VDDD ramps with the sequencer in reset.
XREADYG READY_OUT PD_N LOS_B READY_N VDDD VSSD uq_nand3
XREADYO READY_N READY VDDD VSSD uq_inv_low

* Bridge thresholds and swing follow {vddd}. The sequencer's logic delay is in
* the bridges: 50 ps in, 100 ps edges out, about one gate of the routed netlist.
.model uq_adc adc_bridge(in_low={0.45*vddd} in_high={0.55*vddd} rise_delay=50p fall_delay=50p)
.model uq_dac dac_bridge(out_low=0 out_high={vddd} t_rise=100p t_fall=100p)
.ends
