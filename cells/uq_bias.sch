v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BETA MULTIPLIER} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l0 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 80 40 0 0 {name=l1 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 120 70 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 40 0 1 {name=l3 sig_type=std_logic lab=VSSA}
T {NB unit diode} 160 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 40 0 0 {name=R4 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 10 0 0 {name=l4 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 520 70 0 0 {name=l5 sig_type=std_logic lab=NBC}
C {lab_pin.sym} 500 40 0 0 {name=l6 sig_type=std_logic lab=VSSA}
T {cascode gate bias} 580 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 40 0 0 {name=M2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 10 0 1 {name=l7 sig_type=std_logic lab=M2D}
C {lab_pin.sym} 920 40 0 0 {name=l8 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 960 70 0 1 {name=l9 sig_type=std_logic lab=S2}
C {lab_pin.sym} 960 40 0 1 {name=l10 sig_type=std_logic lab=VSSA}
T {K=4 side} 1000 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 40 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 10 0 1 {name=l11 sig_type=std_logic lab=M2D}
C {lab_pin.sym} 1340 40 0 0 {name=l12 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 1380 70 0 1 {name=l13 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1380 40 0 1 {name=l14 sig_type=std_logic lab=VSSA}
T {K=4 side} 1420 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 240 0 0 {name=M4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l15 sig_type=std_logic lab=M2D}
C {lab_pin.sym} 80 240 0 0 {name=l16 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 120 270 0 1 {name=l17 sig_type=std_logic lab=S2}
C {lab_pin.sym} 120 240 0 1 {name=l18 sig_type=std_logic lab=VSSA}
T {K=4 side} 160 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=M5 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l19 sig_type=std_logic lab=M2D}
C {lab_pin.sym} 500 240 0 0 {name=l20 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 540 270 0 1 {name=l21 sig_type=std_logic lab=S2}
C {lab_pin.sym} 540 240 0 1 {name=l22 sig_type=std_logic lab=VSSA}
T {K=4 side} 580 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 240 0 0 {name=R1 L=11.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 210 0 0 {name=l23 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 940 270 0 0 {name=l24 sig_type=std_logic lab=S2}
C {lab_pin.sym} 920 240 0 0 {name=l25 sig_type=std_logic lab=VSSA}
T {sets Iref} 1000 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 240 0 0 {name=M42 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 210 0 1 {name=l26 sig_type=std_logic lab=PCL2}
C {lab_pin.sym} 1340 240 0 0 {name=l27 sig_type=std_logic lab=NBC}
C {lab_pin.sym} 1380 270 0 1 {name=l28 sig_type=std_logic lab=M2D}
C {lab_pin.sym} 1380 240 0 1 {name=l29 sig_type=std_logic lab=VSSA}
T {cascode, keeps the K=4 side saturated} 1420 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 440 0 0 {name=M6 L=2 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l30 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 440 0 0 {name=l31 sig_type=std_logic lab=PBU}
C {lab_pin.sym} 120 470 0 1 {name=l32 sig_type=std_logic lab=M6D}
C {lab_pin.sym} 120 440 0 1 {name=l33 sig_type=std_logic lab=VDDA}
T {lvt leaves room for cascodes at 1.71 V} 160 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 440 0 0 {name=M43 L=1 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l34 sig_type=std_logic lab=M6D}
C {lab_pin.sym} 500 440 0 0 {name=l35 sig_type=std_logic lab=PCL2}
C {lab_pin.sym} 540 470 0 1 {name=l36 sig_type=std_logic lab=NBC}
C {lab_pin.sym} 540 440 0 1 {name=l37 sig_type=std_logic lab=VDDA}
T {cascode} 580 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 440 0 0 {name=M7 L=2 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 410 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 440 0 0 {name=l39 sig_type=std_logic lab=PBU}
C {lab_pin.sym} 960 470 0 1 {name=l40 sig_type=std_logic lab=M7D}
C {lab_pin.sym} 960 440 0 1 {name=l41 sig_type=std_logic lab=VDDA}
T {mirror diode through its cascode} 1000 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 440 0 0 {name=M44 L=1 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 410 0 1 {name=l42 sig_type=std_logic lab=M7D}
C {lab_pin.sym} 1340 440 0 0 {name=l43 sig_type=std_logic lab=PCL}
C {lab_pin.sym} 1380 470 0 1 {name=l44 sig_type=std_logic lab=PBU}
C {lab_pin.sym} 1380 440 0 1 {name=l45 sig_type=std_logic lab=VDDA}
T {cascode} 1420 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 640 0 0 {name=R5 L=18 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 610 0 0 {name=l46 sig_type=std_logic lab=PCL}
C {lab_pin.sym} 100 670 0 0 {name=l47 sig_type=std_logic lab=PBU}
C {lab_pin.sym} 80 640 0 0 {name=l48 sig_type=std_logic lab=VSSA}
T {cascode gate drop, tracks Vdsat} 160 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 640 0 0 {name=R11 L=4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 610 0 0 {name=l49 sig_type=std_logic lab=PCL2}
C {lab_pin.sym} 520 670 0 0 {name=l50 sig_type=std_logic lab=PCL}
C {lab_pin.sym} 500 640 0 0 {name=l51 sig_type=std_logic lab=VSSA}
T {extra drop for the output cascodes, which have room} 580 630 0 0 0.25 0.25 {}
T {PB OUTPUT} 0 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 840 0 0 {name=M45 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l52 sig_type=std_logic lab=PBI}
C {lab_pin.sym} 80 840 0 0 {name=l53 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 120 870 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 840 0 1 {name=l55 sig_type=std_logic lab=VSSA}
T {NB unit} 160 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 840 0 0 {name=M46 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 840 0 0 {name=l57 sig_type=std_logic lab=PBI}
C {lab_pin.sym} 540 870 0 1 {name=l58 sig_type=std_logic lab=PBI}
C {lab_pin.sym} 540 840 0 1 {name=l59 sig_type=std_logic lab=VDDA}
T {PB unit diode} 580 830 0 0 0.25 0.25 {}
T {START-UP} 0 940 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1040 0 0 {name=M8 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l60 sig_type=std_logic lab=S8}
C {lab_pin.sym} 80 1040 0 0 {name=l61 sig_type=std_logic lab=PD}
C {lab_pin.sym} 120 1070 0 1 {name=l62 sig_type=std_logic lab=SU}
C {lab_pin.sym} 120 1040 0 1 {name=l63 sig_type=std_logic lab=VDDA}
T {weak pull-up, off in power-down} 160 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=M60 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 1040 0 0 {name=l65 sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 1070 0 1 {name=l66 sig_type=std_logic lab=S8}
C {lab_pin.sym} 540 1040 0 1 {name=l67 sig_type=std_logic lab=VDDA}
T {weak pull-up, about 1 uA} 580 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1040 0 0 {name=M9 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1010 0 1 {name=l68 sig_type=std_logic lab=SU}
C {lab_pin.sym} 920 1040 0 0 {name=l69 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 960 1070 0 1 {name=l70 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 1040 0 1 {name=l71 sig_type=std_logic lab=VSSA}
T {releases start-up once NB is up} 1000 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1040 0 0 {name=M10 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1010 0 1 {name=l72 sig_type=std_logic lab=PBU}
C {lab_pin.sym} 1340 1040 0 0 {name=l73 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1380 1070 0 1 {name=l74 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1380 1040 0 1 {name=l75 sig_type=std_logic lab=VSSA}
T {pulls the core mirror on} 1420 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1240 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1210 0 1 {name=l76 sig_type=std_logic lab=SU}
C {lab_pin.sym} 80 1240 0 0 {name=l77 sig_type=std_logic lab=PD}
C {lab_pin.sym} 120 1270 0 1 {name=l78 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 1240 0 1 {name=l79 sig_type=std_logic lab=VSSA}
T {holds start-up off in power-down} 160 1230 0 0 0.25 0.25 {}
T {POWER-DOWN} 0 1340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1440 0 0 {name=M12 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1410 0 1 {name=l80 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 80 1440 0 0 {name=l81 sig_type=std_logic lab=PD}
C {lab_pin.sym} 120 1470 0 1 {name=l82 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 1440 0 1 {name=l83 sig_type=std_logic lab=VSSA}
T {inverter} 160 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1440 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l84 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 1440 0 0 {name=l85 sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 1470 0 1 {name=l86 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 540 1440 0 1 {name=l87 sig_type=std_logic lab=VDDA}
T {inverter} 580 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1440 0 0 {name=M14 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1410 0 1 {name=l88 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 920 1440 0 0 {name=l89 sig_type=std_logic lab=PD}
C {lab_pin.sym} 960 1470 0 1 {name=l90 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 1440 0 1 {name=l91 sig_type=std_logic lab=VSSA}
T {NB to VSSA} 1000 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1440 0 0 {name=M15 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1410 0 1 {name=l92 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1340 1440 0 0 {name=l93 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1380 1470 0 1 {name=l94 sig_type=std_logic lab=PBI}
C {lab_pin.sym} 1380 1440 0 1 {name=l95 sig_type=std_logic lab=VDDA}
T {PB to VDDA} 1420 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1640 0 0 {name=M47 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1610 0 1 {name=l96 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 1640 0 0 {name=l97 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 120 1670 0 1 {name=l98 sig_type=std_logic lab=PBU}
C {lab_pin.sym} 120 1640 0 1 {name=l99 sig_type=std_logic lab=VDDA}
T {core mirror off} 160 1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1640 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1610 0 1 {name=l100 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 500 1640 0 0 {name=l101 sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 1670 0 1 {name=l102 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 540 1640 0 1 {name=l103 sig_type=std_logic lab=VSSA}
T {VCM to VSSA} 580 1630 0 0 0.25 0.25 {}
T {COMMON MODE} 0 1740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1840 0 0 {name=M17 L=2 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1810 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 1840 0 0 {name=l105 sig_type=std_logic lab=PBU}
C {lab_pin.sym} 120 1870 0 1 {name=l106 sig_type=std_logic lab=M17D}
C {lab_pin.sym} 120 1840 0 1 {name=l107 sig_type=std_logic lab=VDDA}
T {core copy} 160 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1840 0 0 {name=M57 L=2 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1810 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 1840 0 0 {name=l109 sig_type=std_logic lab=PBU}
C {lab_pin.sym} 540 1870 0 1 {name=l110 sig_type=std_logic lab=M17D}
C {lab_pin.sym} 540 1840 0 1 {name=l111 sig_type=std_logic lab=VDDA}
T {core copy, 2 x Iref charges the 2 pF faster} 580 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1840 0 0 {name=M48 L=1 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 1810 0 1 {name=l112 sig_type=std_logic lab=M17D}
C {lab_pin.sym} 920 1840 0 0 {name=l113 sig_type=std_logic lab=PCL2}
C {lab_pin.sym} 960 1870 0 1 {name=l114 sig_type=std_logic lab=VCMG}
C {lab_pin.sym} 960 1840 0 1 {name=l115 sig_type=std_logic lab=VDDA}
T {cascode, for VDDA rejection} 1000 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1840 0 0 {name=M58 L=1 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1810 0 1 {name=l116 sig_type=std_logic lab=M17D}
C {lab_pin.sym} 1340 1840 0 0 {name=l117 sig_type=std_logic lab=PCL2}
C {lab_pin.sym} 1380 1870 0 1 {name=l118 sig_type=std_logic lab=VCMG}
C {lab_pin.sym} 1380 1840 0 1 {name=l119 sig_type=std_logic lab=VDDA}
T {cascode, for VDDA rejection} 1420 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 2040 0 0 {name=R2 L=11.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 2010 0 0 {name=l120 sig_type=std_logic lab=VD}
C {lab_pin.sym} 100 2070 0 0 {name=l121 sig_type=std_logic lab=VCMG}
C {lab_pin.sym} 80 2040 0 0 {name=l122 sig_type=std_logic lab=VSSA}
T {IR part of VCM} 160 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2040 0 0 {name=M18 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2010 0 1 {name=l123 sig_type=std_logic lab=VD}
C {lab_pin.sym} 500 2040 0 0 {name=l124 sig_type=std_logic lab=VD}
C {lab_pin.sym} 540 2070 0 1 {name=l125 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 540 2040 0 1 {name=l126 sig_type=std_logic lab=VSSA}
T {Vgs part of VCM} 580 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2040 0 0 {name=M59 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2010 0 1 {name=l127 sig_type=std_logic lab=VD}
C {lab_pin.sym} 920 2040 0 0 {name=l128 sig_type=std_logic lab=VD}
C {lab_pin.sym} 960 2070 0 1 {name=l129 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 2040 0 1 {name=l130 sig_type=std_logic lab=VSSA}
T {Vgs part of VCM} 1000 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 2040 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 2010 0 0 {name=l131 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1360 2070 0 0 {name=l132 sig_type=std_logic lab=VSSA}
T {2 pF} 1420 2030 0 0 0.25 0.25 {}
T {VCM FILTER} 0 2140 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 2240 0 0 {name=R60 L=92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 2210 0 0 {name=l133 sig_type=std_logic lab=F1}
C {lab_pin.sym} 100 2270 0 0 {name=l134 sig_type=std_logic lab=VCMG}
C {lab_pin.sym} 80 2240 0 0 {name=l135 sig_type=std_logic lab=VSSA}
T {800 kohm in eight, 100 kHz with the 2 pF} 160 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2240 0 0 {name=R61 L=92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 2210 0 0 {name=l136 sig_type=std_logic lab=F2}
C {lab_pin.sym} 520 2270 0 0 {name=l137 sig_type=std_logic lab=F1}
C {lab_pin.sym} 500 2240 0 0 {name=l138 sig_type=std_logic lab=VSSA}
T {filter segment} 580 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 2240 0 0 {name=R62 L=92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 2210 0 0 {name=l139 sig_type=std_logic lab=F3}
C {lab_pin.sym} 940 2270 0 0 {name=l140 sig_type=std_logic lab=F2}
C {lab_pin.sym} 920 2240 0 0 {name=l141 sig_type=std_logic lab=VSSA}
T {filter segment} 1000 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 2240 0 0 {name=R63 L=92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 2210 0 0 {name=l142 sig_type=std_logic lab=F4}
C {lab_pin.sym} 1360 2270 0 0 {name=l143 sig_type=std_logic lab=F3}
C {lab_pin.sym} 1340 2240 0 0 {name=l144 sig_type=std_logic lab=VSSA}
T {filter segment} 1420 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 2440 0 0 {name=R64 L=92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 2410 0 0 {name=l145 sig_type=std_logic lab=F5}
C {lab_pin.sym} 100 2470 0 0 {name=l146 sig_type=std_logic lab=F4}
C {lab_pin.sym} 80 2440 0 0 {name=l147 sig_type=std_logic lab=VSSA}
T {filter segment} 160 2430 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2440 0 0 {name=R65 L=92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 2410 0 0 {name=l148 sig_type=std_logic lab=F6}
C {lab_pin.sym} 520 2470 0 0 {name=l149 sig_type=std_logic lab=F5}
C {lab_pin.sym} 500 2440 0 0 {name=l150 sig_type=std_logic lab=VSSA}
T {filter segment} 580 2430 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 2440 0 0 {name=R66 L=92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 2410 0 0 {name=l151 sig_type=std_logic lab=F7}
C {lab_pin.sym} 940 2470 0 0 {name=l152 sig_type=std_logic lab=F6}
C {lab_pin.sym} 920 2440 0 0 {name=l153 sig_type=std_logic lab=VSSA}
T {filter segment} 1000 2430 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 2440 0 0 {name=R67 L=92 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 2410 0 0 {name=l154 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1360 2470 0 0 {name=l155 sig_type=std_logic lab=F7}
C {lab_pin.sym} 1340 2440 0 0 {name=l156 sig_type=std_logic lab=VSSA}
T {filter segment} 1420 2430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 2640 0 0 {name=M49 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 2610 0 1 {name=l157 sig_type=std_logic lab=VCMG}
C {lab_pin.sym} 80 2640 0 0 {name=l158 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 120 2670 0 1 {name=l159 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 120 2640 0 1 {name=l160 sig_type=std_logic lab=VSSA}
T {bypass while the bias settles} 160 2630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2640 0 0 {name=M50 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2610 0 1 {name=l161 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 500 2640 0 0 {name=l162 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 540 2670 0 1 {name=l163 sig_type=std_logic lab=VCMG}
C {lab_pin.sym} 540 2640 0 1 {name=l164 sig_type=std_logic lab=VDDA}
T {bypass while the bias settles} 580 2630 0 0 0.25 0.25 {}
T {BIAS OUTPUTS} 0 2740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2840 0 0 {name=M70 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2810 0 1 {name=l401 sig_type=std_logic lab=NB}
C {lab_pin.sym} 80 2840 0 0 {name=l402 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 2870 0 1 {name=l403 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 2840 0 1 {name=l404 sig_type=std_logic lab=VSSA}
T {four NB units, output diode at 4 Iref} 160 2830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2840 0 0 {name=M71 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2810 0 1 {name=l405 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 2840 0 0 {name=l406 sig_type=std_logic lab=PBI}
C {lab_pin.sym} 540 2870 0 1 {name=l407 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 2840 0 1 {name=l408 sig_type=std_logic lab=VDDA}
T {four PB units feed it} 580 2830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2840 0 0 {name=M72 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2810 0 1 {name=l409 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 2840 0 0 {name=l410 sig_type=std_logic lab=PB}
C {lab_pin.sym} 960 2870 0 1 {name=l411 sig_type=std_logic lab=PB}
C {lab_pin.sym} 960 2840 0 1 {name=l412 sig_type=std_logic lab=VDDA}
T {four PB units, output diode at 4 Iref} 1000 2830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2840 0 0 {name=M73 L=2 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2810 0 1 {name=l413 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1340 2840 0 0 {name=l414 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 1380 2870 0 1 {name=l415 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1380 2840 0 1 {name=l416 sig_type=std_logic lab=VSSA}
T {four NB units feed it} 1420 2830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3040 0 0 {name=M74 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3010 0 1 {name=l417 sig_type=std_logic lab=NB}
C {lab_pin.sym} 80 3040 0 0 {name=l418 sig_type=std_logic lab=PD}
C {lab_pin.sym} 120 3070 0 1 {name=l419 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 3040 0 1 {name=l420 sig_type=std_logic lab=VSSA}
T {NB output to VSSA} 160 3030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 3040 0 0 {name=M75 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3010 0 1 {name=l421 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 3040 0 0 {name=l422 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 540 3070 0 1 {name=l423 sig_type=std_logic lab=PB}
C {lab_pin.sym} 540 3040 0 1 {name=l424 sig_type=std_logic lab=VDDA}
T {PB output to VDDA} 580 3030 0 0 0.25 0.25 {}
T {VCM TARGET} 0 3140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 3240 0 0 {name=M80 L=2 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 3210 0 1 {name=l425 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 3240 0 0 {name=l426 sig_type=std_logic lab=PBU}
C {lab_pin.sym} 120 3270 0 1 {name=l427 sig_type=std_logic lab=M80D}
C {lab_pin.sym} 120 3240 0 1 {name=l428 sig_type=std_logic lab=VDDA}
T {core copy, Iref} 160 3230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3240 0 0 {name=M81 L=1 W=48 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 3210 0 1 {name=l429 sig_type=std_logic lab=M80D}
C {lab_pin.sym} 500 3240 0 0 {name=l430 sig_type=std_logic lab=PCL2}
C {lab_pin.sym} 540 3270 0 1 {name=l431 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 540 3240 0 1 {name=l432 sig_type=std_logic lab=VDDA}
T {cascode, as in the VCM branch} 580 3230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 3240 0 0 {name=R81 L=1.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 3210 0 0 {name=l433 sig_type=std_logic lab=VCMR}
C {lab_pin.sym} 940 3270 0 0 {name=l434 sig_type=std_logic lab=VCML}
C {lab_pin.sym} 920 3240 0 0 {name=l435 sig_type=std_logic lab=VSSA}
T {10 mV below the target} 1000 3230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 3240 0 0 {name=R82 L=22 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 3210 0 0 {name=l436 sig_type=std_logic lab=VCML}
C {lab_pin.sym} 1360 3270 0 0 {name=l437 sig_type=std_logic lab=VD2}
C {lab_pin.sym} 1340 3240 0 0 {name=l438 sig_type=std_logic lab=VSSA}
T {VCM resistor at half the current} 1420 3230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3440 0 0 {name=M82 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3410 0 1 {name=l439 sig_type=std_logic lab=VD2}
C {lab_pin.sym} 80 3440 0 0 {name=l440 sig_type=std_logic lab=VD2}
C {lab_pin.sym} 120 3470 0 1 {name=l441 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 3440 0 1 {name=l442 sig_type=std_logic lab=VSSA}
T {VCM diode density} 160 3430 0 0 0.25 0.25 {}
T {VCM READY} 0 3540 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 3640 0 0 {name=M83 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 3610 0 1 {name=l443 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 80 3640 0 0 {name=l444 sig_type=std_logic lab=VCML}
C {lab_pin.sym} 120 3670 0 1 {name=l445 sig_type=std_logic lab=CT}
C {lab_pin.sym} 120 3640 0 1 {name=l446 sig_type=std_logic lab=VSSA}
T {comparator pair} 160 3630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 3640 0 0 {name=M84 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 3610 0 1 {name=l447 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 500 3640 0 0 {name=l448 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 540 3670 0 1 {name=l449 sig_type=std_logic lab=CT}
C {lab_pin.sym} 540 3640 0 1 {name=l450 sig_type=std_logic lab=VSSA}
T {matched half, CZ high until VCM is up} 580 3630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 3640 0 0 {name=M85 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 3610 0 1 {name=l451 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 3640 0 0 {name=l452 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 960 3670 0 1 {name=l453 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 960 3640 0 1 {name=l454 sig_type=std_logic lab=VDDA}
T {mirror} 1000 3630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 3640 0 0 {name=M86 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 3610 0 1 {name=l455 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1340 3640 0 0 {name=l456 sig_type=std_logic lab=CMA}
C {lab_pin.sym} 1380 3670 0 1 {name=l457 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 1380 3640 0 1 {name=l458 sig_type=std_logic lab=VDDA}
T {matched half} 1420 3630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3840 0 0 {name=M87 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 3810 0 1 {name=l459 sig_type=std_logic lab=CT}
C {lab_pin.sym} 80 3840 0 0 {name=l460 sig_type=std_logic lab=NBI}
C {lab_pin.sym} 120 3870 0 1 {name=l461 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 3840 0 1 {name=l462 sig_type=std_logic lab=VSSA}
T {tail, Iref} 160 3830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3840 0 0 {name=M88 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3810 0 1 {name=l463 sig_type=std_logic lab=SET}
C {lab_pin.sym} 500 3840 0 0 {name=l464 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 540 3870 0 1 {name=l465 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 540 3840 0 1 {name=l466 sig_type=std_logic lab=VSSA}
T {inverter} 580 3830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 3840 0 0 {name=M89 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 3810 0 1 {name=l467 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 3840 0 0 {name=l468 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 960 3870 0 1 {name=l469 sig_type=std_logic lab=SET}
C {lab_pin.sym} 960 3840 0 1 {name=l470 sig_type=std_logic lab=VDDA}
T {inverter} 1000 3830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 3840 0 0 {name=M100 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 3810 0 1 {name=l471 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1340 3840 0 0 {name=l472 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1380 3870 0 1 {name=l473 sig_type=std_logic lab=CZ}
C {lab_pin.sym} 1380 3840 0 1 {name=l474 sig_type=std_logic lab=VDDA}
T {holds CZ in power-down} 1420 3830 0 0 0.25 0.25 {}
T {READY LATCH} 0 3940 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4040 0 0 {name=M90 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4010 0 1 {name=l475 sig_type=std_logic lab=VCMOK}
C {lab_pin.sym} 80 4040 0 0 {name=l476 sig_type=std_logic lab=PD}
C {lab_pin.sym} 120 4070 0 1 {name=l477 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 4040 0 1 {name=l478 sig_type=std_logic lab=VSSA}
T {NOR, PD clears} 160 4030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4040 0 0 {name=M91 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4010 0 1 {name=l479 sig_type=std_logic lab=VCMOK}
C {lab_pin.sym} 500 4040 0 0 {name=l480 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 540 4070 0 1 {name=l481 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 540 4040 0 1 {name=l482 sig_type=std_logic lab=VSSA}
T {NOR} 580 4030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 4040 0 0 {name=M92 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 4010 0 1 {name=l483 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 4040 0 0 {name=l484 sig_type=std_logic lab=PD}
C {lab_pin.sym} 960 4070 0 1 {name=l485 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 960 4040 0 1 {name=l486 sig_type=std_logic lab=VDDA}
T {NOR} 1000 4030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 4040 0 0 {name=M93 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 4010 0 1 {name=l487 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1340 4040 0 0 {name=l488 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1380 4070 0 1 {name=l489 sig_type=std_logic lab=VCMOK}
C {lab_pin.sym} 1380 4040 0 1 {name=l490 sig_type=std_logic lab=VDDA}
T {NOR} 1420 4030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4240 0 0 {name=M94 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4210 0 1 {name=l491 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 80 4240 0 0 {name=l492 sig_type=std_logic lab=SET}
C {lab_pin.sym} 120 4270 0 1 {name=l493 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 4240 0 1 {name=l494 sig_type=std_logic lab=VSSA}
T {NOR, set by the comparator} 160 4230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4240 0 0 {name=M95 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4210 0 1 {name=l495 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 500 4240 0 0 {name=l496 sig_type=std_logic lab=VCMOK}
C {lab_pin.sym} 540 4270 0 1 {name=l497 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 540 4240 0 1 {name=l498 sig_type=std_logic lab=VSSA}
T {NOR} 580 4230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 4240 0 0 {name=M96 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 4210 0 1 {name=l499 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 4240 0 0 {name=l500 sig_type=std_logic lab=SET}
C {lab_pin.sym} 960 4270 0 1 {name=l501 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 960 4240 0 1 {name=l502 sig_type=std_logic lab=VDDA}
T {NOR} 1000 4230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 4240 0 0 {name=M97 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 4210 0 1 {name=l503 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1340 4240 0 0 {name=l504 sig_type=std_logic lab=VCMOK}
C {lab_pin.sym} 1380 4270 0 1 {name=l505 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 1380 4240 0 1 {name=l506 sig_type=std_logic lab=VDDA}
T {NOR} 1420 4230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4440 0 0 {name=M98 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 4410 0 1 {name=l507 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 80 4440 0 0 {name=l508 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 120 4470 0 1 {name=l509 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 4440 0 1 {name=l510 sig_type=std_logic lab=VSSA}
T {inverter} 160 4430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 4440 0 0 {name=M99 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4410 0 1 {name=l511 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 4440 0 0 {name=l512 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 540 4470 0 1 {name=l513 sig_type=std_logic lab=FASTB}
C {lab_pin.sym} 540 4440 0 1 {name=l514 sig_type=std_logic lab=VDDA}
T {inverter} 580 4430 0 0 0.25 0.25 {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=VDDA}
C {iopin.sym} -300 30 0 0 {name=p1 lab=VSSA}
C {ipin.sym} -300 60 0 0 {name=p2 lab=PD}
C {opin.sym} -300 90 0 0 {name=p3 lab=NB}
C {opin.sym} -300 120 0 0 {name=p4 lab=PB}
C {opin.sym} -300 150 0 0 {name=p5 lab=VCM}
C {opin.sym} -300 180 0 0 {name=p6 lab=VCMOK}
