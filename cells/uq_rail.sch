v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {FLOOR COMPARATOR} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 40 0 0 {name=M1 L=1 W=32 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l0 sig_type=std_logic lab=LOD}
C {lab_pin.sym} 80 40 0 0 {name=l1 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 120 70 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 40 0 1 {name=l3 sig_type=std_logic lab=VSSA}
T {two section tails, so the trip follows the tails over corners} 160 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 40 0 0 {name=M2 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 40 0 0 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 540 70 0 1 {name=l6 sig_type=std_logic lab=LOD}
C {lab_pin.sym} 540 40 0 1 {name=l7 sig_type=std_logic lab=VDDA}
T {Iref/16, a tenth of the current at the lowest lock point} 580 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 40 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 10 0 1 {name=l8 sig_type=std_logic lab=LOD}
C {lab_pin.sym} 920 40 0 0 {name=l9 sig_type=std_logic lab=PD}
C {lab_pin.sym} 960 70 0 1 {name=l10 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 40 0 1 {name=l11 sig_type=std_logic lab=VSSA}
T {holds LOD low in power-down, no crowbar in the inverter} 1000 30 0 0 0.25 0.25 {}
T {TOP COMPARATOR} 0 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 340 0 0 {name=M4 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 310 0 1 {name=l12 sig_type=std_logic lab=HID}
C {lab_pin.sym} 80 340 0 0 {name=l13 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 120 370 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 340 0 1 {name=l15 sig_type=std_logic lab=VSSA}
T {1/64 of a tail, 10 times below Iref/2 at the highest lock point, long for matching} 160 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 340 0 0 {name=M5 L=8 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 310 0 1 {name=l16 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 340 0 0 {name=l17 sig_type=std_logic lab=PB}
C {lab_pin.sym} 540 370 0 1 {name=l18 sig_type=std_logic lab=HID}
C {lab_pin.sym} 540 340 0 1 {name=l19 sig_type=std_logic lab=VDDA}
T {Iref/2, trips near 1 V, 0.4 V under the pumped rail} 580 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 340 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 310 0 1 {name=l20 sig_type=std_logic lab=HID}
C {lab_pin.sym} 920 340 0 0 {name=l21 sig_type=std_logic lab=PD}
C {lab_pin.sym} 960 370 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 340 0 1 {name=l23 sig_type=std_logic lab=VSSA}
T {holds HID low in power-down} 1000 330 0 0 0.25 0.25 {}
T {OUTPUTS} 0 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 640 0 0 {name=M7 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l24 sig_type=std_logic lab=LODB}
C {lab_pin.sym} 80 640 0 0 {name=l25 sig_type=std_logic lab=LOD}
C {lab_pin.sym} 120 670 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 640 0 1 {name=l27 sig_type=std_logic lab=VSSA}
T {long for leakage} 160 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 640 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 610 0 1 {name=l28 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 640 0 0 {name=l29 sig_type=std_logic lab=LOD}
C {lab_pin.sym} 540 670 0 1 {name=l30 sig_type=std_logic lab=LODB}
C {lab_pin.sym} 540 640 0 1 {name=l31 sig_type=std_logic lab=VDDA}
T {high-Vt for leakage at ff, 85 C} 580 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 640 0 0 {name=M9 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 610 0 1 {name=l32 sig_type=std_logic lab=LO}
C {lab_pin.sym} 920 640 0 0 {name=l33 sig_type=std_logic lab=LODB}
C {lab_pin.sym} 960 670 0 1 {name=l34 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 640 0 1 {name=l35 sig_type=std_logic lab=VSSA}
T {NOR with PD} 1000 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 640 0 0 {name=M10 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 610 0 1 {name=l36 sig_type=std_logic lab=LO}
C {lab_pin.sym} 1340 640 0 0 {name=l37 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1380 670 0 1 {name=l38 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1380 640 0 1 {name=l39 sig_type=std_logic lab=VSSA}
T {NOR with PD} 1420 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 840 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 840 0 0 {name=l41 sig_type=std_logic lab=PD}
C {lab_pin.sym} 120 870 0 1 {name=l42 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 120 840 0 1 {name=l43 sig_type=std_logic lab=VDDA}
T {series pull-up} 160 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 840 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l44 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 500 840 0 0 {name=l45 sig_type=std_logic lab=LODB}
C {lab_pin.sym} 540 870 0 1 {name=l46 sig_type=std_logic lab=LO}
C {lab_pin.sym} 540 840 0 1 {name=l47 sig_type=std_logic lab=VDDA}
T {series pull-up} 580 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 840 0 0 {name=M13 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 810 0 1 {name=l48 sig_type=std_logic lab=HI}
C {lab_pin.sym} 920 840 0 0 {name=l49 sig_type=std_logic lab=HID}
C {lab_pin.sym} 960 870 0 1 {name=l50 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 840 0 1 {name=l51 sig_type=std_logic lab=VSSA}
T {NOR with PD} 1000 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 840 0 0 {name=M14 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 810 0 1 {name=l52 sig_type=std_logic lab=HI}
C {lab_pin.sym} 1340 840 0 0 {name=l53 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1380 870 0 1 {name=l54 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1380 840 0 1 {name=l55 sig_type=std_logic lab=VSSA}
T {NOR with PD} 1420 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 1040 0 0 {name=M15 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 120 1010 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 1040 0 0 {name=l57 sig_type=std_logic lab=PD}
C {lab_pin.sym} 120 1070 0 1 {name=l58 sig_type=std_logic lab=hi_p}
C {lab_pin.sym} 120 1040 0 1 {name=l59 sig_type=std_logic lab=VDDA}
T {series pull-up} 160 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 1040 0 0 {name=M16 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l60 sig_type=std_logic lab=hi_p}
C {lab_pin.sym} 500 1040 0 0 {name=l61 sig_type=std_logic lab=HID}
C {lab_pin.sym} 540 1070 0 1 {name=l62 sig_type=std_logic lab=HI}
C {lab_pin.sym} 540 1040 0 1 {name=l63 sig_type=std_logic lab=VDDA}
T {series pull-up} 580 1030 0 0 0.25 0.25 {}
C {ipin.sym} -300 40 0 0 {name=p0 lab=VCTRL}
C {ipin.sym} -300 80 0 0 {name=p1 lab=PB}
C {ipin.sym} -300 120 0 0 {name=p2 lab=PD}
C {opin.sym} -300 160 0 0 {name=p3 lab=HI}
C {opin.sym} -300 200 0 0 {name=p4 lab=LO}
C {iopin.sym} -300 240 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -300 280 0 0 {name=p6 lab=VSSA}
