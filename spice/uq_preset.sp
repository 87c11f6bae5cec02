.subckt uq_preset VDDA VSSA PD NB PB VPRE LAG_UP LAG_DOWN_B

* LEVEL STRING
* A copy of the VCM branch at a quarter of its current, with Rd on top, so that the
* replica sees the sections' input level and VR sits Iref times Rd above it.
XMS VR PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ PB unit, Iref, twice as long and wide for matching to XIS
XRD VR RD1 VSSA sky130_fd_pr__res_high_po_0p35 L=2.80 mult=1 $ Rd base, alone for the lower-lag preset
XRU RD1 RD2 VSSA sky130_fd_pr__res_high_po_0p35 L=6.24 mult=1 $ in series for the higher-lag preset, Rd 2.15 times nominal
XRL RD2 VIN VSSA sky130_fd_pr__res_high_po_0p35 L=2.00 mult=1 $ with XRD the nominal Rd, about 73 mV, sets gm = Is / (4 Iref Rd), as low as the ff 12 MHz preset allows; shorted for the lower-lag preset, Rd 1/1.75
* The switch gates are driven from VDDD without a level shifter. The channels
* sit just above VCM, so VSSA on a gate turns it on and VDDD turns it off with
* either supply 0.18 V above the other.
XSU RD1 LAG_UP RD2 VDDA sky130_fd_pr__pfet_01v8_lvt W=140 L=0.35 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12 $ on at the nominal preset, 100 ohm at ss cold, 1.5 percent of Rd
XSL RD2 LAG_DOWN_B VIN VDDA sky130_fd_pr__pfet_01v8_lvt W=140 L=0.35 nf=14 ad=40.6 as=40.6 pd=288.12 ps=288.12 $ same switch, on for the lower-lag preset
XMD1 VIN VIN VS VSSA sky130_fd_pr__nfet_01v8_lvt W=48 L=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ upper VCM diode at a quarter of its current and width, so VIN meets VCM
XMD2 VS VS VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=48 L=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ lower VCM diode, same density
XRS1 VIN VR2 VSSA sky130_fd_pr__res_high_po_0p35 L=90 mult=1 $ the VCM resistor unit: two in series at a quarter of the current, against two in parallel in VCM
XRS2 VR2 VSSA VSSA sky130_fd_pr__res_high_po_0p35 L=90 mult=1 $ series unit

* REPLICA LOAD OTAS
* Four of the section's own load OTA in unity feedback on VSERVO, with Is pushed
* into their joined outputs, which then sit Is/4gm above VIN and meet VR at the
* target gm. Four copies halve the replica offset against the 60 mV step.
* Pushing rather than pulling makes a starved or over-driven replica read as
* too much gm, so the servo has no second resting point at the rail.
XREP1 VIN Y Y VSERVO NB VDDA VSSA uq_ota
XREP2 VIN Y Y VSERVO NB VDDA VSSA uq_ota
XREP3 VIN Y Y VSERVO NB VDDA VSSA uq_ota
XREP4 VIN Y Y VSERVO NB VDDA VSSA uq_ota
XIS Y PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=32 L=4 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ Is = 4 Iref, four PB units, long as XMS

* SERVO AMPLIFIER
XA1 MA VR SA VSSA sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ large pair for offset, 64 um2
XA2 Z Y SB VSSA sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ matched half, Y inverting at Z
XRA1 SA RA1 VSSA sky130_fd_pr__res_high_po_0p35 L=44 mult=1 $ 40 kohm degeneration, holds the loop crossover near 2 MHz
XRA2 RA1 TA VSSA sky130_fd_pr__res_high_po_0p35 L=44 mult=1 $ series segment
XRA3 SA RA2 VSSA sky130_fd_pr__res_high_po_0p35 L=44 mult=1 $ parallel branch, four times the area of one for matching
XRA4 RA2 TA VSSA sky130_fd_pr__res_high_po_0p35 L=44 mult=1 $ series segment
XRB1 SB RB1 VSSA sky130_fd_pr__res_high_po_0p35 L=44 mult=1 $ matched half
XRB2 RB1 TA VSSA sky130_fd_pr__res_high_po_0p35 L=44 mult=1 $ series segment
XRB3 SB RB2 VSSA sky130_fd_pr__res_high_po_0p35 L=44 mult=1 $ parallel branch
XRB4 RB2 TA VSSA sky130_fd_pr__res_high_po_0p35 L=44 mult=1 $ series segment
XA3 MA MA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ mirror, 128 um2 because the degeneration refers its mismatch to the input, the largest share of the preset spread
XA4 Z MA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=8 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ matched half
XA5 TA NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, Iref
XO1 VSERVO Z VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=32 L=8 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ two mirror units at the mirror's length, balanced at Iref
XO2 VSERVO NB VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NB unit sink
XCC ZC VSERVO sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1 $ Miller, 2.5 pF: the replicas give the loop a gain near 0.7
XRZ Z ZC VSSA sky130_fd_pr__res_high_po_0p35 L=33 mult=1 $ 30 kohm against the feedforward zero, which the larger XO1 gate needs to settle without overshoot after PD

* PRESET BUFFER
* Unity gain from VSERVO to VPRE, so that the 10 pF loop capacitor, which can
* sit at either rail, never pulls on the servo. PMOS pair for inputs near 0.5 V.
XB1 BD VSERVO BT VDDA sky130_fd_pr__pfet_01v8_lvt W=128 L=1 nf=16 ad=37.12 as=37.12 pd=274.56 ps=274.56 $ pair, 70 uA a side, wide so the tail keeps its headroom at ss cold, L=1 for offset
XB2 VPRE VPRE BT VDDA sky130_fd_pr__pfet_01v8_lvt W=128 L=1 nf=16 ad=37.12 as=37.12 pd=274.56 ps=274.56 $ matched half
XB3 BD BD VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ mirror, low-Vt so its diode sits near VPRE, L=4 for offset
XB4 VPRE BD VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=32 L=4 nf=4 ad=9.28 as=9.28 pd=68.64 ps=68.64 $ matched half, sinks up to 140 uA
XB5 BT PB VDDA VDDA sky130_fd_pr__pfet_01v8 W=56 L=2 nf=14 ad=16.24 as=16.24 pd=120.12 ps=120.12 $ fourteen PB units, 10 pF in 0.2 us from either rail
XCB VPRE VSSA sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4 MF=1 $ 1 pF, keeps the unloaded follower stable

* POWER-DOWN
XPI PDB PD VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter, long for leakage
XNI PDB PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ inverter
XPZ Z PDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output stage off
XNS VSERVO PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ servo starts from VSSA
XNV VPRE PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VPRE to VSSA

.ends uq_preset
