v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT BUFFER} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l0 sig_type=std_logic lab=refb}
C {lab_pin.sym} 80 40 0 0 {name=l1 sig_type=std_logic lab=REF}
C {lab_pin.sym} 120 70 0 1 {name=l2 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 120 40 0 1 {name=l3 sig_type=std_logic lab=VSSD}
T {the only load on REF} 160 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 40 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l4 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 500 40 0 0 {name=l5 sig_type=std_logic lab=REF}
C {lab_pin.sym} 540 70 0 1 {name=l6 sig_type=std_logic lab=refb}
C {lab_pin.sym} 540 40 0 1 {name=l7 sig_type=std_logic lab=VDDD}
T {the only load on REF, high-Vt as in uq_inv} 580 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 40 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 10 0 1 {name=l8 sig_type=std_logic lab=refa}
C {lab_pin.sym} 920 40 0 0 {name=l9 sig_type=std_logic lab=refb}
C {lab_pin.sym} 960 70 0 1 {name=l10 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 960 40 0 1 {name=l11 sig_type=std_logic lab=VSSD}
T {min} 1000 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 40 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 10 0 1 {name=l12 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1340 40 0 0 {name=l13 sig_type=std_logic lab=refb}
C {lab_pin.sym} 1380 70 0 1 {name=l14 sig_type=std_logic lab=refa}
C {lab_pin.sym} 1380 40 0 1 {name=l15 sig_type=std_logic lab=VDDD}
T {min} 1420 30 0 0 0.25 0.25 {}
T {EDGE PULSE} 0 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 240 0 0 {name=M5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l16 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 80 240 0 0 {name=l17 sig_type=std_logic lab=refa}
C {lab_pin.sym} 120 270 0 1 {name=l18 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 120 240 0 1 {name=l19 sig_type=std_logic lab=VSSD}
T {about 0.5 ns pulse} 160 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=M6 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l20 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 500 240 0 0 {name=l21 sig_type=std_logic lab=refa}
C {lab_pin.sym} 540 270 0 1 {name=l22 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 540 240 0 1 {name=l23 sig_type=std_logic lab=VDDD}
T {about 0.5 ns pulse} 580 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 240 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 210 0 1 {name=l24 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 920 240 0 0 {name=l25 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 960 270 0 1 {name=l26 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 960 240 0 1 {name=l27 sig_type=std_logic lab=VSSD}
T {delay} 1000 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 240 0 0 {name=M8 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 210 0 1 {name=l28 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1340 240 0 0 {name=l29 sig_type=std_logic lab=dl1}
C {lab_pin.sym} 1380 270 0 1 {name=l30 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 1380 240 0 1 {name=l31 sig_type=std_logic lab=VDDD}
T {delay} 1420 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 440 0 0 {name=M9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l32 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 80 440 0 0 {name=l33 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 120 470 0 1 {name=l34 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 120 440 0 1 {name=l35 sig_type=std_logic lab=VSSD}
T {delay} 160 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 440 0 0 {name=M10 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l36 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 500 440 0 0 {name=l37 sig_type=std_logic lab=dl2}
C {lab_pin.sym} 540 470 0 1 {name=l38 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 540 440 0 1 {name=l39 sig_type=std_logic lab=VDDD}
T {delay} 580 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 440 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 410 0 1 {name=l40 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 920 440 0 0 {name=l41 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 960 470 0 1 {name=l42 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 960 440 0 1 {name=l43 sig_type=std_logic lab=VSSD}
T {delay} 1000 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 440 0 0 {name=M12 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 410 0 1 {name=l44 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1340 440 0 0 {name=l45 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 1380 470 0 1 {name=l46 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 1380 440 0 1 {name=l47 sig_type=std_logic lab=VDDD}
T {delay} 1420 430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 640 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l48 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 80 640 0 0 {name=l49 sig_type=std_logic lab=refa}
C {lab_pin.sym} 120 670 0 1 {name=l50 sig_type=std_logic lab=xa}
C {lab_pin.sym} 120 640 0 1 {name=l51 sig_type=std_logic lab=VSSD}
T {min} 160 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 610 0 1 {name=l52 sig_type=std_logic lab=xa}
C {lab_pin.sym} 500 640 0 0 {name=l53 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 540 670 0 1 {name=l54 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 540 640 0 1 {name=l55 sig_type=std_logic lab=VSSD}
T {min} 580 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 640 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 610 0 1 {name=l56 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 920 640 0 0 {name=l57 sig_type=std_logic lab=refb}
C {lab_pin.sym} 960 670 0 1 {name=l58 sig_type=std_logic lab=xb}
C {lab_pin.sym} 960 640 0 1 {name=l59 sig_type=std_logic lab=VSSD}
T {min} 1000 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 640 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 610 0 1 {name=l60 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1340 640 0 0 {name=l61 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 1380 670 0 1 {name=l62 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 1380 640 0 1 {name=l63 sig_type=std_logic lab=VSSD}
T {min} 1420 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 840 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l64 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 80 840 0 0 {name=l65 sig_type=std_logic lab=refa}
C {lab_pin.sym} 120 870 0 1 {name=l66 sig_type=std_logic lab=xc}
C {lab_pin.sym} 120 840 0 1 {name=l67 sig_type=std_logic lab=VDDD}
T {min} 160 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 840 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l68 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 500 840 0 0 {name=l69 sig_type=std_logic lab=dl3}
C {lab_pin.sym} 540 870 0 1 {name=l70 sig_type=std_logic lab=xc}
C {lab_pin.sym} 540 840 0 1 {name=l71 sig_type=std_logic lab=VDDD}
T {min} 580 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 840 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 810 0 1 {name=l72 sig_type=std_logic lab=xc}
C {lab_pin.sym} 920 840 0 0 {name=l73 sig_type=std_logic lab=refb}
C {lab_pin.sym} 960 870 0 1 {name=l74 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 960 840 0 1 {name=l75 sig_type=std_logic lab=VDDD}
T {min} 1000 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 840 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 810 0 1 {name=l76 sig_type=std_logic lab=xc}
C {lab_pin.sym} 1340 840 0 0 {name=l77 sig_type=std_logic lab=dl4}
C {lab_pin.sym} 1380 870 0 1 {name=l78 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 1380 840 0 1 {name=l79 sig_type=std_logic lab=VDDD}
T {min} 1420 830 0 0 0.25 0.25 {}
T {HOLD NODE} 0 940 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1040 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l80 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 80 1040 0 0 {name=l81 sig_type=std_logic lab=PD}
C {lab_pin.sym} 120 1070 0 1 {name=l82 sig_type=std_logic lab=chg}
C {lab_pin.sym} 120 1040 0 1 {name=l83 sig_type=std_logic lab=VDDD}
T {blocks the charge in power-down} 160 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1040 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l84 sig_type=std_logic lab=chg}
C {lab_pin.sym} 500 1040 0 0 {name=l85 sig_type=std_logic lab=pulseb}
C {lab_pin.sym} 540 1070 0 1 {name=l86 sig_type=std_logic lab=hold}
C {lab_pin.sym} 540 1040 0 1 {name=l87 sig_type=std_logic lab=VDDD}
T {charges hold by about 0.8 V an edge} 580 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1040 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1010 0 1 {name=l88 sig_type=std_logic lab=hold}
C {lab_pin.sym} 920 1040 0 0 {name=l89 sig_type=std_logic lab=PD}
C {lab_pin.sym} 960 1070 0 1 {name=l90 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 960 1040 0 1 {name=l91 sig_type=std_logic lab=VSSD}
T {clears hold in power-down} 1000 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1040 0 0 {name=C24 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1360 1010 0 0 {name=l92 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1360 1070 0 0 {name=l93 sig_type=std_logic lab=VSSD}
T {200 fF, with 1.2 Mohm about 200 ns to the trip} 1420 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1240 0 0 {name=R25 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1210 0 0 {name=l94 sig_type=std_logic lab=hold}
C {lab_pin.sym} 100 1270 0 0 {name=l95 sig_type=std_logic lab=r1}
C {lab_pin.sym} 80 1240 0 0 {name=l96 sig_type=std_logic lab=VSSD}
T {6 x 200 kohm bleed} 160 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1240 0 0 {name=R26 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1210 0 0 {name=l97 sig_type=std_logic lab=r1}
C {lab_pin.sym} 520 1270 0 0 {name=l98 sig_type=std_logic lab=r2}
C {lab_pin.sym} 500 1240 0 0 {name=l99 sig_type=std_logic lab=VSSD}
T {series segment} 580 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 1240 0 0 {name=R27 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 1210 0 0 {name=l100 sig_type=std_logic lab=r2}
C {lab_pin.sym} 940 1270 0 0 {name=l101 sig_type=std_logic lab=r3}
C {lab_pin.sym} 920 1240 0 0 {name=l102 sig_type=std_logic lab=VSSD}
T {series segment} 1000 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 1240 0 0 {name=R28 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1210 0 0 {name=l103 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1360 1270 0 0 {name=l104 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1340 1240 0 0 {name=l105 sig_type=std_logic lab=VSSD}
T {series segment} 1420 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1440 0 0 {name=R29 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1410 0 0 {name=l106 sig_type=std_logic lab=r4}
C {lab_pin.sym} 100 1470 0 0 {name=l107 sig_type=std_logic lab=r5}
C {lab_pin.sym} 80 1440 0 0 {name=l108 sig_type=std_logic lab=VSSD}
T {series segment} 160 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1440 0 0 {name=R30 L=200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1410 0 0 {name=l109 sig_type=std_logic lab=r5}
C {lab_pin.sym} 520 1470 0 0 {name=l110 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 500 1440 0 0 {name=l111 sig_type=std_logic lab=VSSD}
T {series segment} 580 1430 0 0 0.25 0.25 {}
T {OUTPUT} 0 1540 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1640 0 0 {name=M31 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1610 0 1 {name=l112 sig_type=std_logic lab=h1}
C {lab_pin.sym} 80 1640 0 0 {name=l113 sig_type=std_logic lab=hold}
C {lab_pin.sym} 120 1670 0 1 {name=l114 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 120 1640 0 1 {name=l115 sig_type=std_logic lab=VSSD}
T {long channel, slow input} 160 1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1640 0 0 {name=M32 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1610 0 1 {name=l116 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 500 1640 0 0 {name=l117 sig_type=std_logic lab=hold}
C {lab_pin.sym} 540 1670 0 1 {name=l118 sig_type=std_logic lab=h1}
C {lab_pin.sym} 540 1640 0 1 {name=l119 sig_type=std_logic lab=VDDD}
T {long channel, slow input} 580 1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1640 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 1610 0 1 {name=l120 sig_type=std_logic lab=h2}
C {lab_pin.sym} 920 1640 0 0 {name=l121 sig_type=std_logic lab=h1}
C {lab_pin.sym} 960 1670 0 1 {name=l122 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 960 1640 0 1 {name=l123 sig_type=std_logic lab=VSSD}
T {min} 1000 1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 1640 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 1610 0 1 {name=l124 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 1340 1640 0 0 {name=l125 sig_type=std_logic lab=h1}
C {lab_pin.sym} 1380 1670 0 1 {name=l126 sig_type=std_logic lab=h2}
C {lab_pin.sym} 1380 1640 0 1 {name=l127 sig_type=std_logic lab=VDDD}
T {min, high-Vt because it is off in power-down} 1420 1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1840 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1810 0 1 {name=l128 sig_type=std_logic lab=LOS}
C {lab_pin.sym} 80 1840 0 0 {name=l129 sig_type=std_logic lab=h2}
C {lab_pin.sym} 120 1870 0 1 {name=l130 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} 120 1840 0 1 {name=l131 sig_type=std_logic lab=VSSD}
T {min} 160 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1840 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1810 0 1 {name=l132 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} 500 1840 0 0 {name=l133 sig_type=std_logic lab=h2}
C {lab_pin.sym} 540 1870 0 1 {name=l134 sig_type=std_logic lab=LOS}
C {lab_pin.sym} 540 1840 0 1 {name=l135 sig_type=std_logic lab=VDDD}
T {min} 580 1830 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=REF}
C {ipin.sym} -300 30 0 0 {name=p1 lab=PD}
C {opin.sym} -300 60 0 0 {name=p2 lab=LOS}
C {iopin.sym} -300 90 0 0 {name=p3 lab=VDDD}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VSSD}
