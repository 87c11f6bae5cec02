v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT BUFFERS} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l0 sig_type=std_logic lab=UPA}
C {lab_pin.sym} 80 40 0 0 {name=l1 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 120 70 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 40 0 1 {name=l3 sig_type=std_logic lab=VSSA}
T {VDDA copy of UP} 160 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 40 0 0 {name=M2 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 40 0 0 {name=l5 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 540 70 0 1 {name=l6 sig_type=std_logic lab=UPA}
C {lab_pin.sym} 540 40 0 1 {name=l7 sig_type=std_logic lab=VDDA}
T {VDDA copy of UP} 580 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 40 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 10 0 1 {name=l8 sig_type=std_logic lab=UPBA}
C {lab_pin.sym} 920 40 0 0 {name=l9 sig_type=std_logic lab=UP}
C {lab_pin.sym} 960 70 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 40 0 1 {name=l11 sig_type=std_logic lab=VSSA}
T {VDDA copy of UPB} 1000 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 40 0 0 {name=M4 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 10 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1340 40 0 0 {name=l13 sig_type=std_logic lab=UP}
C {lab_pin.sym} 1380 70 0 1 {name=l14 sig_type=std_logic lab=UPBA}
C {lab_pin.sym} 1380 40 0 1 {name=l15 sig_type=std_logic lab=VDDA}
T {VDDA copy of UPB} 1420 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 240 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l16 sig_type=std_logic lab=DNA}
C {lab_pin.sym} 80 240 0 0 {name=l17 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 120 270 0 1 {name=l18 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 240 0 1 {name=l19 sig_type=std_logic lab=VSSA}
T {VDDA copy of DN} 160 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=M6 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 240 0 0 {name=l21 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 540 270 0 1 {name=l22 sig_type=std_logic lab=DNA}
C {lab_pin.sym} 540 240 0 1 {name=l23 sig_type=std_logic lab=VDDA}
T {VDDA copy of DN} 580 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 240 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 210 0 1 {name=l24 sig_type=std_logic lab=DNBA}
C {lab_pin.sym} 920 240 0 0 {name=l25 sig_type=std_logic lab=DN}
C {lab_pin.sym} 960 270 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 240 0 1 {name=l27 sig_type=std_logic lab=VSSA}
T {VDDA copy of DNB} 1000 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 240 0 0 {name=M8 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 210 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1340 240 0 0 {name=l29 sig_type=std_logic lab=DN}
C {lab_pin.sym} 1380 270 0 1 {name=l30 sig_type=std_logic lab=DNBA}
C {lab_pin.sym} 1380 240 0 1 {name=l31 sig_type=std_logic lab=VDDA}
T {VDDA copy of DNB} 1420 230 0 0 0.25 0.25 {}
T {REPLICA} 0 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 440 0 0 {name=M9 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l32 sig_type=std_logic lab=R}
C {lab_pin.sym} 80 440 0 0 {name=l33 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 120 470 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 440 0 1 {name=l35 sig_type=std_logic lab=VSSA}
T {TAIL UNIT on VCTRL} 160 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=M10 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l36 sig_type=std_logic lab=R}
C {lab_pin.sym} 500 440 0 0 {name=l37 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 470 0 1 {name=l38 sig_type=std_logic lab=F1}
C {lab_pin.sym} 540 440 0 1 {name=l39 sig_type=std_logic lab=VSSA}
T {floor, 0.5 x Iref} 580 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 440 0 0 {name=M11 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 410 0 1 {name=l40 sig_type=std_logic lab=F1}
C {lab_pin.sym} 920 440 0 0 {name=l41 sig_type=std_logic lab=NB}
C {lab_pin.sym} 960 470 0 1 {name=l42 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 440 0 1 {name=l43 sig_type=std_logic lab=VSSA}
T {floor, 0.5 x Iref} 1000 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 440 0 0 {name=M12 L=1 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 410 0 1 {name=l44 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1340 440 0 0 {name=l45 sig_type=std_logic lab=R}
C {lab_pin.sym} 1380 470 0 1 {name=l46 sig_type=std_logic lab=R}
C {lab_pin.sym} 1380 440 0 1 {name=l47 sig_type=std_logic lab=VDDA}
T {mirror diode} 1420 430 0 0 0.25 0.25 {}
T {DOWN REFERENCE} 0 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 640 0 0 {name=M13 L=1 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l48 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 640 0 0 {name=l49 sig_type=std_logic lab=R}
C {lab_pin.sym} 120 670 0 1 {name=l50 sig_type=std_logic lab=DR}
C {lab_pin.sym} 120 640 0 1 {name=l51 sig_type=std_logic lab=VDDA}
T {same VSD as the up source} 160 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=M14 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 610 0 1 {name=l52 sig_type=std_logic lab=DR}
C {lab_pin.sym} 500 640 0 0 {name=l53 sig_type=std_logic lab=DR}
C {lab_pin.sym} 540 670 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 540 640 0 1 {name=l55 sig_type=std_logic lab=VSSA}
T {TAIL UNIT diode, Vgs near VCTRL} 580 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 640 0 0 {name=M15 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 610 0 1 {name=l56 sig_type=std_logic lab=DR}
C {lab_pin.sym} 920 640 0 0 {name=l57 sig_type=std_logic lab=NB}
C {lab_pin.sym} 960 670 0 1 {name=l58 sig_type=std_logic lab=F2}
C {lab_pin.sym} 960 640 0 1 {name=l59 sig_type=std_logic lab=VSSA}
T {floor} 1000 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 640 0 0 {name=M16 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 610 0 1 {name=l60 sig_type=std_logic lab=F2}
C {lab_pin.sym} 1340 640 0 0 {name=l61 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1380 670 0 1 {name=l62 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1380 640 0 1 {name=l63 sig_type=std_logic lab=VSSA}
T {floor} 1420 630 0 0 0.25 0.25 {}
T {UP SOURCE} 0 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 840 0 0 {name=M17 L=1 W=240 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 840 0 0 {name=l65 sig_type=std_logic lab=R}
C {lab_pin.sym} 120 870 0 1 {name=l66 sig_type=std_logic lab=SP}
C {lab_pin.sym} 120 840 0 1 {name=l67 sig_type=std_logic lab=VDDA}
T {pump up current, twice the replica} 160 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l68 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 500 840 0 0 {name=l69 sig_type=std_logic lab=UPA}
C {lab_pin.sym} 540 870 0 1 {name=l70 sig_type=std_logic lab=SP}
C {lab_pin.sym} 540 840 0 1 {name=l71 sig_type=std_logic lab=VSSA}
T {steer to VCTRL} 580 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 840 0 0 {name=M19 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 810 0 1 {name=l72 sig_type=std_logic lab=SP}
C {lab_pin.sym} 920 840 0 0 {name=l73 sig_type=std_logic lab=UPBA}
C {lab_pin.sym} 960 870 0 1 {name=l74 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 960 840 0 1 {name=l75 sig_type=std_logic lab=VDDA}
T {steer to VCTRL} 1000 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 840 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 810 0 1 {name=l76 sig_type=std_logic lab=XU}
C {lab_pin.sym} 1340 840 0 0 {name=l77 sig_type=std_logic lab=UPBA}
C {lab_pin.sym} 1380 870 0 1 {name=l78 sig_type=std_logic lab=SP}
C {lab_pin.sym} 1380 840 0 1 {name=l79 sig_type=std_logic lab=VSSA}
T {steer to dump} 1420 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1040 0 0 {name=M21 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l80 sig_type=std_logic lab=SP}
C {lab_pin.sym} 80 1040 0 0 {name=l81 sig_type=std_logic lab=UPA}
C {lab_pin.sym} 120 1070 0 1 {name=l82 sig_type=std_logic lab=XU}
C {lab_pin.sym} 120 1040 0 1 {name=l83 sig_type=std_logic lab=VDDA}
T {steer to dump} 160 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1040 0 0 {name=M22 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l84 sig_type=std_logic lab=XU}
C {lab_pin.sym} 500 1040 0 0 {name=l85 sig_type=std_logic lab=XU}
C {lab_pin.sym} 540 1070 0 1 {name=l86 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 540 1040 0 1 {name=l87 sig_type=std_logic lab=VSSA}
T {dump diode holds SP near VCTRL} 580 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1040 0 0 {name=M23 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1010 0 1 {name=l88 sig_type=std_logic lab=XU}
C {lab_pin.sym} 920 1040 0 0 {name=l89 sig_type=std_logic lab=NB}
C {lab_pin.sym} 960 1070 0 1 {name=l90 sig_type=std_logic lab=F3}
C {lab_pin.sym} 960 1040 0 1 {name=l91 sig_type=std_logic lab=VSSA}
T {floor} 1000 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1040 0 0 {name=M24 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1010 0 1 {name=l92 sig_type=std_logic lab=F3}
C {lab_pin.sym} 1340 1040 0 0 {name=l93 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1380 1070 0 1 {name=l94 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1380 1040 0 1 {name=l95 sig_type=std_logic lab=VSSA}
T {floor} 1420 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1240 0 0 {name=M44 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1210 0 1 {name=l96 sig_type=std_logic lab=XU}
C {lab_pin.sym} 80 1240 0 0 {name=l97 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 1270 0 1 {name=l98 sig_type=std_logic lab=F5}
C {lab_pin.sym} 120 1240 0 1 {name=l99 sig_type=std_logic lab=VSSA}
T {second floor for the doubled current} 160 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1240 0 0 {name=M45 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1210 0 1 {name=l100 sig_type=std_logic lab=F5}
C {lab_pin.sym} 500 1240 0 0 {name=l101 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 1270 0 1 {name=l102 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 540 1240 0 1 {name=l103 sig_type=std_logic lab=VSSA}
T {second floor} 580 1230 0 0 0.25 0.25 {}
T {DOWN SINK} 0 1340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1440 0 0 {name=M25 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1410 0 1 {name=l104 sig_type=std_logic lab=SN}
C {lab_pin.sym} 80 1440 0 0 {name=l105 sig_type=std_logic lab=DR}
C {lab_pin.sym} 120 1470 0 1 {name=l106 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 1440 0 1 {name=l107 sig_type=std_logic lab=VSSA}
T {pump down current, twice the replica} 160 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1440 0 0 {name=M26 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l108 sig_type=std_logic lab=SN}
C {lab_pin.sym} 500 1440 0 0 {name=l109 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 1470 0 1 {name=l110 sig_type=std_logic lab=F4}
C {lab_pin.sym} 540 1440 0 1 {name=l111 sig_type=std_logic lab=VSSA}
T {floor} 580 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1440 0 0 {name=M27 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1410 0 1 {name=l112 sig_type=std_logic lab=F4}
C {lab_pin.sym} 920 1440 0 0 {name=l113 sig_type=std_logic lab=NB}
C {lab_pin.sym} 960 1470 0 1 {name=l114 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 1440 0 1 {name=l115 sig_type=std_logic lab=VSSA}
T {floor} 1000 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1440 0 0 {name=M46 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1410 0 1 {name=l116 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1340 1440 0 0 {name=l117 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1380 1470 0 1 {name=l118 sig_type=std_logic lab=F6}
C {lab_pin.sym} 1380 1440 0 1 {name=l119 sig_type=std_logic lab=VSSA}
T {second floor for the doubled current} 1420 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1640 0 0 {name=M47 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1610 0 1 {name=l120 sig_type=std_logic lab=F6}
C {lab_pin.sym} 80 1640 0 0 {name=l121 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 1670 0 1 {name=l122 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 1640 0 1 {name=l123 sig_type=std_logic lab=VSSA}
T {second floor} 160 1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1640 0 0 {name=M28 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1610 0 1 {name=l124 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 500 1640 0 0 {name=l125 sig_type=std_logic lab=DNA}
C {lab_pin.sym} 540 1670 0 1 {name=l126 sig_type=std_logic lab=SN}
C {lab_pin.sym} 540 1640 0 1 {name=l127 sig_type=std_logic lab=VSSA}
T {steer from VCTRL} 580 1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1640 0 0 {name=M29 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 1610 0 1 {name=l128 sig_type=std_logic lab=SN}
C {lab_pin.sym} 920 1640 0 0 {name=l129 sig_type=std_logic lab=DNBA}
C {lab_pin.sym} 960 1670 0 1 {name=l130 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 960 1640 0 1 {name=l131 sig_type=std_logic lab=VDDA}
T {steer from VCTRL} 1000 1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1640 0 0 {name=M30 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1610 0 1 {name=l132 sig_type=std_logic lab=XD}
C {lab_pin.sym} 1340 1640 0 0 {name=l133 sig_type=std_logic lab=DNBA}
C {lab_pin.sym} 1380 1670 0 1 {name=l134 sig_type=std_logic lab=SN}
C {lab_pin.sym} 1380 1640 0 1 {name=l135 sig_type=std_logic lab=VSSA}
T {steer from dump} 1420 1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1840 0 0 {name=M31 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 1810 0 1 {name=l136 sig_type=std_logic lab=SN}
C {lab_pin.sym} 80 1840 0 0 {name=l137 sig_type=std_logic lab=DNA}
C {lab_pin.sym} 120 1870 0 1 {name=l138 sig_type=std_logic lab=XD}
C {lab_pin.sym} 120 1840 0 1 {name=l139 sig_type=std_logic lab=VDDA}
T {steer from dump} 160 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1840 0 0 {name=M32 L=1 W=480 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1810 0 1 {name=l140 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 1840 0 0 {name=l141 sig_type=std_logic lab=R}
C {lab_pin.sym} 540 1870 0 1 {name=l142 sig_type=std_logic lab=XD}
C {lab_pin.sym} 540 1840 0 1 {name=l143 sig_type=std_logic lab=VDDA}
T {twice the pump current into the down dump} 580 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1840 0 0 {name=M48 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1810 0 1 {name=l144 sig_type=std_logic lab=XD}
C {lab_pin.sym} 920 1840 0 0 {name=l145 sig_type=std_logic lab=XD}
C {lab_pin.sym} 960 1870 0 1 {name=l146 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 1840 0 1 {name=l147 sig_type=std_logic lab=VSSA}
T {down dump diode, at VCTRL while DN is idle} 1000 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1840 0 0 {name=M49 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1810 0 1 {name=l148 sig_type=std_logic lab=XD}
C {lab_pin.sym} 1340 1840 0 0 {name=l149 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1380 1870 0 1 {name=l150 sig_type=std_logic lab=F7}
C {lab_pin.sym} 1380 1840 0 1 {name=l151 sig_type=std_logic lab=VSSA}
T {floor} 1420 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2040 0 0 {name=M50 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2010 0 1 {name=l152 sig_type=std_logic lab=F7}
C {lab_pin.sym} 80 2040 0 0 {name=l153 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 2070 0 1 {name=l154 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 2040 0 1 {name=l155 sig_type=std_logic lab=VSSA}
T {floor} 160 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2040 0 0 {name=M51 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2010 0 1 {name=l156 sig_type=std_logic lab=XD}
C {lab_pin.sym} 500 2040 0 0 {name=l157 sig_type=std_logic lab=NB}
C {lab_pin.sym} 540 2070 0 1 {name=l158 sig_type=std_logic lab=F8}
C {lab_pin.sym} 540 2040 0 1 {name=l159 sig_type=std_logic lab=VSSA}
T {floor} 580 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2040 0 0 {name=M52 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2010 0 1 {name=l160 sig_type=std_logic lab=F8}
C {lab_pin.sym} 920 2040 0 0 {name=l161 sig_type=std_logic lab=NB}
C {lab_pin.sym} 960 2070 0 1 {name=l162 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 2040 0 1 {name=l163 sig_type=std_logic lab=VSSA}
T {floor} 1000 2030 0 0 0.25 0.25 {}
T {PRESET SWITCH} 0 2140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2240 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2210 0 1 {name=l164 sig_type=std_logic lab=PRB}
C {lab_pin.sym} 80 2240 0 0 {name=l165 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 120 2270 0 1 {name=l166 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 2240 0 1 {name=l167 sig_type=std_logic lab=VSSA}
T {inverter} 160 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2240 0 0 {name=M34 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2210 0 1 {name=l168 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 2240 0 0 {name=l169 sig_type=std_logic lab=PRESET}
C {lab_pin.sym} 540 2270 0 1 {name=l170 sig_type=std_logic lab=PRB}
C {lab_pin.sym} 540 2240 0 1 {name=l171 sig_type=std_logic lab=VDDA}
T {inverter} 580 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2240 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2210 0 1 {name=l172 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 2240 0 0 {name=l173 sig_type=std_logic lab=PRB}
C {lab_pin.sym} 960 2270 0 1 {name=l174 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 2240 0 1 {name=l175 sig_type=std_logic lab=VSSA}
T {NOR, PD wins} 1000 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2240 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2210 0 1 {name=l176 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1340 2240 0 0 {name=l177 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1380 2270 0 1 {name=l178 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1380 2240 0 1 {name=l179 sig_type=std_logic lab=VSSA}
T {NOR, PD wins} 1420 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2440 0 0 {name=M37 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2410 0 1 {name=l180 sig_type=std_logic lab=N1}
C {lab_pin.sym} 80 2440 0 0 {name=l181 sig_type=std_logic lab=PRB}
C {lab_pin.sym} 120 2470 0 1 {name=l182 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 2440 0 1 {name=l183 sig_type=std_logic lab=VDDA}
T {NOR} 160 2430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2440 0 0 {name=M38 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2410 0 1 {name=l184 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 2440 0 0 {name=l185 sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 2470 0 1 {name=l186 sig_type=std_logic lab=N1}
C {lab_pin.sym} 540 2440 0 1 {name=l187 sig_type=std_logic lab=VDDA}
T {NOR} 580 2430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2440 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2410 0 1 {name=l188 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 920 2440 0 0 {name=l189 sig_type=std_logic lab=EN}
C {lab_pin.sym} 960 2470 0 1 {name=l190 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 2440 0 1 {name=l191 sig_type=std_logic lab=VSSA}
T {inverter} 1000 2430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2440 0 0 {name=M40 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2410 0 1 {name=l192 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1340 2440 0 0 {name=l193 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1380 2470 0 1 {name=l194 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 1380 2440 0 1 {name=l195 sig_type=std_logic lab=VDDA}
T {inverter} 1420 2430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2640 0 0 {name=M41 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2610 0 1 {name=l196 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 80 2640 0 0 {name=l197 sig_type=std_logic lab=EN}
C {lab_pin.sym} 120 2670 0 1 {name=l198 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 120 2640 0 1 {name=l199 sig_type=std_logic lab=VSSA}
T {preset gate, 10 pF in 0.2 us} 160 2630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2640 0 0 {name=M42 L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2610 0 1 {name=l200 sig_type=std_logic lab=VPRE}
C {lab_pin.sym} 500 2640 0 0 {name=l201 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 540 2670 0 1 {name=l202 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 540 2640 0 1 {name=l203 sig_type=std_logic lab=VDDA}
T {preset gate} 580 2630 0 0 0.25 0.25 {}
T {POWER-DOWN} 0 2740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2840 0 0 {name=M43 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2810 0 1 {name=l204 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 80 2840 0 0 {name=l205 sig_type=std_logic lab=PD}
C {lab_pin.sym} 120 2870 0 1 {name=l206 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 2840 0 1 {name=l207 sig_type=std_logic lab=VSSA}
T {VCTRL to VSSA} 160 2830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2840 0 0 {name=M53 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2810 0 1 {name=l208 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 500 2840 0 0 {name=l209 sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 2870 0 1 {name=l210 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 540 2840 0 1 {name=l211 sig_type=std_logic lab=VSSA}
T {inverter} 580 2830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2840 0 0 {name=M54 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2810 0 1 {name=l212 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 2840 0 0 {name=l213 sig_type=std_logic lab=PD}
C {lab_pin.sym} 960 2870 0 1 {name=l214 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 960 2840 0 1 {name=l215 sig_type=std_logic lab=VDDA}
T {inverter} 1000 2830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2840 0 0 {name=M55 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2810 0 1 {name=l216 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1340 2840 0 0 {name=l217 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1380 2870 0 1 {name=l218 sig_type=std_logic lab=R}
C {lab_pin.sym} 1380 2840 0 1 {name=l219 sig_type=std_logic lab=VDDA}
T {R to VDDA, else its diode charges the mirror gates for microseconds} 1420 2830 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=UP}
C {ipin.sym} -300 30 0 0 {name=p1 lab=UPB}
C {ipin.sym} -300 60 0 0 {name=p2 lab=DN}
C {ipin.sym} -300 90 0 0 {name=p3 lab=DNB}
C {ipin.sym} -300 120 0 0 {name=p4 lab=PRESET}
C {ipin.sym} -300 150 0 0 {name=p5 lab=VPRE}
C {iopin.sym} -300 180 0 0 {name=p6 lab=VCTRL}
C {ipin.sym} -300 210 0 0 {name=p7 lab=NB}
C {ipin.sym} -300 240 0 0 {name=p8 lab=PB}
C {ipin.sym} -300 270 0 0 {name=p9 lab=PD}
C {iopin.sym} -300 300 0 0 {name=p10 lab=VDDA}
C {iopin.sym} -300 330 0 0 {name=p11 lab=VSSA}
