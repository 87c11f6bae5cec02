.subckt uq_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, drives a few gates
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, high-Vt because a standard-Vt PMOS leaks 31 nA when off at ff and 85 C
.ends

.subckt uq_nand2 A B Y VDD VSS
XMN1 Y A mid VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair at twice the inverter width
XMN2 mid B VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair at twice the inverter width
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter PMOS
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter PMOS
.ends

* READY output gate: low unless all three inputs are high
.subckt uq_nand3 A B C Y VDD VSS
XMN1 Y A mid1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack at three times the inverter width
XMN2 mid1 B mid2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack at three times the inverter width
XMN3 mid2 C VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three-high stack at three times the inverter width
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter PMOS
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter PMOS
XMP3 Y C VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter PMOS
.ends

* two inverters, the buffer on every logic net that crosses into or out of the sequencer
.subckt uq_buf2 A Y VDD VSS
X1 A mid VDD VSS uq_inv
X2 mid Y VDD VSS uq_inv
.ends

* transmission gate, on while EN is high
.subckt uq_tgate A B EN EN_B VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-Vt, passes 1.1 V from a 1.71 V gate
XMP A EN_B B VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries most of the precharge at VCM
.ends

* READY output stage, low from the first tenths of a volt of a VDDD ramp
.subckt uq_inv_low A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low-Vt and wide, beats the ramp coupling near 0.3 V
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter PMOS
XRL Y VSS VSS sky130_fd_pr__res_high_po_0p35 L=220 mult=1 $ 200 kohm, holds the pin below 0.4 V of VDDD where no gate conducts
.ends
