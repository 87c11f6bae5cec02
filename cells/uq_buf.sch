v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 40 0 0 {name=M1 L=0.5 W=43.2 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 10 0 1 {name=l0 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 80 40 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 120 70 0 1 {name=l2 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 40 0 1 {name=l3 sig_type=std_logic lab=VSSA}
T {short, low capacitance on the section node} 160 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 40 0 0 {name=M2 L=0.5 W=43.2 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 10 0 1 {name=l4 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 500 40 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 540 70 0 1 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} 540 40 0 1 {name=l7 sig_type=std_logic lab=VSSA}
T {matched half} 580 30 0 0 0.25 0.25 {}
T {mirror load} 0 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 240 0 0 {name=M3 L=1 W=57.6 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l8 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 80 240 0 0 {name=l9 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 120 270 0 1 {name=l10 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 120 240 0 1 {name=l11 sig_type=std_logic lab=VDDA}
T {L=1 for supply rejection} 160 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 240 0 0 {name=M4 L=1 W=57.6 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 240 0 0 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 540 270 0 1 {name=l14 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 540 240 0 1 {name=l15 sig_type=std_logic lab=VDDA}
T {matched half} 580 230 0 0 0.25 0.25 {}
T {tail on vctrl} 0 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 440 0 0 {name=MT1 L=1 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l16 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 440 0 0 {name=l17 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 120 470 0 1 {name=l18 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 440 0 1 {name=l19 sig_type=std_logic lab=VSSA}
T {eight times the load OTA tail: phase margin with VCM at 0.90 to 1.01 V} 160 430 0 0 0.25 0.25 {}
T {floor on nb} 0 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 640 0 0 {name=MF1 L=2 W=14 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l20 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 640 0 0 {name=l21 sig_type=std_logic lab=NB}
C {lab_pin.sym} 120 670 0 1 {name=l22 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 640 0 1 {name=l23 sig_type=std_logic lab=VSSA}
T {larger than scaled, flattens gain over tuning} 160 630 0 0 0.25 0.25 {}
T {pair cascodes} 800 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 40 0 0 {name=M5 L=0.8 W=22.5 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 920 10 0 1 {name=l30 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 880 40 0 0 {name=l31 sig_type=std_logic lab=IN}
C {lab_pin.sym} 920 70 0 1 {name=l32 sig_type=std_logic lab=drain1}
C {lab_pin.sym} 920 40 0 1 {name=l33 sig_type=std_logic lab=VSSA}
T {native, gate on IN shields M1 from VDDA} 960 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1320 40 0 0 {name=M6 L=0.8 W=22.5 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1340 10 0 1 {name=l34 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1300 40 0 0 {name=l35 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1340 70 0 1 {name=l36 sig_type=std_logic lab=drain2}
C {lab_pin.sym} 1340 40 0 1 {name=l37 sig_type=std_logic lab=VSSA}
T {matches the drain of M1, no systematic offset} 1380 30 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IN}
C {opin.sym} -300 30 0 0 {name=p1 lab=OUT}
C {ipin.sym} -300 60 0 0 {name=p2 lab=VCTRL}
C {ipin.sym} -300 90 0 0 {name=p3 lab=NB}
C {iopin.sym} -300 120 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -300 150 0 0 {name=p5 lab=VSSA}
