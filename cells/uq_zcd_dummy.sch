v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT COUPLING} 0 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 40 0 0 {name=C1 model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 10 0 0 {name=l0 sig_type=std_logic lab=a}
C {lab_pin.sym} 100 70 0 0 {name=l1 sig_type=std_logic lab=IN}
T {150 fF, bottom plate on the driven tap} 160 30 0 0 0.25 0.25 {}
T {FIRST STAGE} 0 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 240 0 0 {name=M1 L=1 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} 80 240 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 270 0 1 {name=l4 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 240 0 1 {name=l5 sig_type=std_logic lab=VSSA}
T {about 20 uA self-biased at tt, bandwidth at the IF} 160 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 240 0 0 {name=M2 L=1 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l6 sig_type=std_logic lab=hd1}
C {lab_pin.sym} 500 240 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 270 0 1 {name=l8 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 240 0 1 {name=l9 sig_type=std_logic lab=VDDA}
T {trip near mid-rail} 580 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 240 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 960 210 0 1 {name=l10 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 240 0 0 {name=l11 sig_type=std_logic lab=PD}
C {lab_pin.sym} 960 270 0 1 {name=l12 sig_type=std_logic lab=hd1}
C {lab_pin.sym} 960 240 0 1 {name=l13 sig_type=std_logic lab=VDDA}
T {high Vt header, low leakage in power-down} 1000 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 240 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 210 0 1 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} 1340 240 0 0 {name=l15 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1380 270 0 1 {name=l16 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1380 240 0 1 {name=l17 sig_type=std_logic lab=VSSA}
T {parks b low} 1420 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 440 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 410 0 0 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 100 470 0 0 {name=l19 sig_type=std_logic lab=b}
T {19 fF, gain of about 5 at the IF} 160 430 0 0 0.25 0.25 {}
T {FIRST FEEDBACK} 0 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 640 0 0 {name=R10 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 610 0 0 {name=l200 sig_type=std_logic lab=b}
C {lab_pin.sym} 100 670 0 0 {name=l201 sig_type=std_logic lab=r1}
C {lab_pin.sym} 80 640 0 0 {name=l202 sig_type=std_logic lab=VSSA}
T {16 x 100 kohm, corner near 5 MHz with XC2} 160 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 640 0 0 {name=R11 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 610 0 0 {name=l203 sig_type=std_logic lab=r1}
C {lab_pin.sym} 520 670 0 0 {name=l204 sig_type=std_logic lab=r2}
C {lab_pin.sym} 500 640 0 0 {name=l205 sig_type=std_logic lab=VSSA}
T {series segment} 580 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 640 0 0 {name=R12 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 610 0 0 {name=l206 sig_type=std_logic lab=r2}
C {lab_pin.sym} 940 670 0 0 {name=l207 sig_type=std_logic lab=r3}
C {lab_pin.sym} 920 640 0 0 {name=l208 sig_type=std_logic lab=VSSA}
T {series segment} 1000 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 640 0 0 {name=R13 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 610 0 0 {name=l209 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1360 670 0 0 {name=l210 sig_type=std_logic lab=r4}
C {lab_pin.sym} 1340 640 0 0 {name=l211 sig_type=std_logic lab=VSSA}
T {series segment} 1420 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 840 0 0 {name=R14 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 810 0 0 {name=l212 sig_type=std_logic lab=r4}
C {lab_pin.sym} 100 870 0 0 {name=l213 sig_type=std_logic lab=r5}
C {lab_pin.sym} 80 840 0 0 {name=l214 sig_type=std_logic lab=VSSA}
T {series segment} 160 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 840 0 0 {name=R15 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 810 0 0 {name=l215 sig_type=std_logic lab=r5}
C {lab_pin.sym} 520 870 0 0 {name=l216 sig_type=std_logic lab=r6}
C {lab_pin.sym} 500 840 0 0 {name=l217 sig_type=std_logic lab=VSSA}
T {series segment} 580 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 840 0 0 {name=R16 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 810 0 0 {name=l218 sig_type=std_logic lab=r6}
C {lab_pin.sym} 940 870 0 0 {name=l219 sig_type=std_logic lab=r7}
C {lab_pin.sym} 920 840 0 0 {name=l220 sig_type=std_logic lab=VSSA}
T {series segment} 1000 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 840 0 0 {name=R17 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 810 0 0 {name=l221 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1360 870 0 0 {name=l222 sig_type=std_logic lab=r8}
C {lab_pin.sym} 1340 840 0 0 {name=l223 sig_type=std_logic lab=VSSA}
T {series segment} 1420 830 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1040 0 0 {name=R18 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1010 0 0 {name=l224 sig_type=std_logic lab=r8}
C {lab_pin.sym} 100 1070 0 0 {name=l225 sig_type=std_logic lab=r9}
C {lab_pin.sym} 80 1040 0 0 {name=l226 sig_type=std_logic lab=VSSA}
T {series segment} 160 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1040 0 0 {name=R19 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1010 0 0 {name=l227 sig_type=std_logic lab=r9}
C {lab_pin.sym} 520 1070 0 0 {name=l228 sig_type=std_logic lab=r10}
C {lab_pin.sym} 500 1040 0 0 {name=l229 sig_type=std_logic lab=VSSA}
T {series segment} 580 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 1040 0 0 {name=R20 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 1010 0 0 {name=l230 sig_type=std_logic lab=r10}
C {lab_pin.sym} 940 1070 0 0 {name=l231 sig_type=std_logic lab=r11}
C {lab_pin.sym} 920 1040 0 0 {name=l232 sig_type=std_logic lab=VSSA}
T {series segment} 1000 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 1040 0 0 {name=R21 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1010 0 0 {name=l233 sig_type=std_logic lab=r11}
C {lab_pin.sym} 1360 1070 0 0 {name=l234 sig_type=std_logic lab=r12}
C {lab_pin.sym} 1340 1040 0 0 {name=l235 sig_type=std_logic lab=VSSA}
T {series segment} 1420 1030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1240 0 0 {name=R22 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1210 0 0 {name=l236 sig_type=std_logic lab=r12}
C {lab_pin.sym} 100 1270 0 0 {name=l237 sig_type=std_logic lab=r13}
C {lab_pin.sym} 80 1240 0 0 {name=l238 sig_type=std_logic lab=VSSA}
T {series segment} 160 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1240 0 0 {name=R23 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1210 0 0 {name=l239 sig_type=std_logic lab=r13}
C {lab_pin.sym} 520 1270 0 0 {name=l240 sig_type=std_logic lab=r14}
C {lab_pin.sym} 500 1240 0 0 {name=l241 sig_type=std_logic lab=VSSA}
T {series segment} 580 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 1240 0 0 {name=R24 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 1210 0 0 {name=l242 sig_type=std_logic lab=r14}
C {lab_pin.sym} 940 1270 0 0 {name=l243 sig_type=std_logic lab=r15}
C {lab_pin.sym} 920 1240 0 0 {name=l244 sig_type=std_logic lab=VSSA}
T {series segment} 1000 1230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 1240 0 0 {name=R25 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1210 0 0 {name=l245 sig_type=std_logic lab=r15}
C {lab_pin.sym} 1360 1270 0 0 {name=l246 sig_type=std_logic lab=a}
C {lab_pin.sym} 1340 1240 0 0 {name=l247 sig_type=std_logic lab=VSSA}
T {series segment} 1420 1230 0 0 0.25 0.25 {}
T {SECOND STAGE LOAD} 0 1340 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1440 0 0 {name=C5 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1410 0 0 {name=l44 sig_type=std_logic lab=e}
C {lab_pin.sym} 100 1470 0 0 {name=l45 sig_type=std_logic lab=b}
T {100 fF, bottom plate on b} 160 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1440 0 0 {name=C6 model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1410 0 0 {name=l46 sig_type=std_logic lab=e}
C {lab_pin.sym} 520 1470 0 0 {name=l47 sig_type=std_logic lab=VSSA}
T {about 27 fF, in place of the gate load of M30 and M31} 580 1430 0 0 0.25 0.25 {}
T {LOAD BIAS} 0 1740 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1840 0 0 {name=R30 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1810 0 0 {name=l248 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 100 1870 0 0 {name=l249 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 1840 0 0 {name=l250 sig_type=std_logic lab=VSSA}
T {2 x 100 kohm, stands in for the Miller load of the real 10 x 100 kohm line} 160 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1840 0 0 {name=R31 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1810 0 0 {name=l251 sig_type=std_logic lab=s1}
C {lab_pin.sym} 520 1870 0 0 {name=l252 sig_type=std_logic lab=e}
C {lab_pin.sym} 500 1840 0 0 {name=l253 sig_type=std_logic lab=VSSA}
T {series segment} 580 1830 0 0 0.25 0.25 {}
T {FAST START} 0 2340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2440 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2410 0 1 {name=l68 sig_type=std_logic lab=a}
C {lab_pin.sym} 80 2440 0 0 {name=l69 sig_type=std_logic lab=gs}
C {lab_pin.sym} 120 2470 0 1 {name=l70 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 2440 0 1 {name=l71 sig_type=std_logic lab=VSSA}
T {shorts a to b during start-up} 160 2430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2440 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2410 0 1 {name=l72 sig_type=std_logic lab=a}
C {lab_pin.sym} 500 2440 0 0 {name=l73 sig_type=std_logic lab=gb}
C {lab_pin.sym} 540 2470 0 1 {name=l74 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 2440 0 1 {name=l75 sig_type=std_logic lab=VDDA}
T {cancels the NMOS charge injection} 580 2430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2640 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2610 0 1 {name=l84 sig_type=std_logic lab=gb}
C {lab_pin.sym} 80 2640 0 0 {name=l85 sig_type=std_logic lab=g}
C {lab_pin.sym} 120 2670 0 1 {name=l86 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 2640 0 1 {name=l87 sig_type=std_logic lab=VSSA}
T {min} 160 2630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2640 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2610 0 1 {name=l88 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 2640 0 0 {name=l89 sig_type=std_logic lab=g}
C {lab_pin.sym} 540 2670 0 1 {name=l90 sig_type=std_logic lab=gb}
C {lab_pin.sym} 540 2640 0 1 {name=l91 sig_type=std_logic lab=VDDA}
T {min} 580 2630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2640 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2610 0 1 {name=l92 sig_type=std_logic lab=gs}
C {lab_pin.sym} 920 2640 0 0 {name=l93 sig_type=std_logic lab=gb}
C {lab_pin.sym} 960 2670 0 1 {name=l94 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 960 2640 0 1 {name=l95 sig_type=std_logic lab=VSSA}
T {min} 1000 2630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2640 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2610 0 1 {name=l96 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1340 2640 0 0 {name=l97 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1380 2670 0 1 {name=l98 sig_type=std_logic lab=gs}
C {lab_pin.sym} 1380 2640 0 1 {name=l99 sig_type=std_logic lab=VDDA}
T {min} 1420 2630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2840 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 2810 0 1 {name=l100 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 80 2840 0 0 {name=l101 sig_type=std_logic lab=PD}
C {lab_pin.sym} 120 2870 0 1 {name=l102 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 2840 0 1 {name=l103 sig_type=std_logic lab=VSSA}
T {min} 160 2830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2840 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2810 0 1 {name=l104 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 500 2840 0 0 {name=l105 sig_type=std_logic lab=PD}
C {lab_pin.sym} 540 2870 0 1 {name=l106 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 540 2840 0 1 {name=l107 sig_type=std_logic lab=VDDA}
T {min} 580 2830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2840 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2810 0 1 {name=l108 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 2840 0 0 {name=l109 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 960 2870 0 1 {name=l110 sig_type=std_logic lab=g}
C {lab_pin.sym} 960 2840 0 1 {name=l111 sig_type=std_logic lab=VDDA}
T {sets g in power-down} 1000 2830 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2840 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2810 0 1 {name=l112 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1340 2840 0 0 {name=l113 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1380 2870 0 1 {name=l114 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1380 2840 0 1 {name=l115 sig_type=std_logic lab=VSSA}
T {starts the release ramp} 1420 2830 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 3040 0 0 {name=R1 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 3010 0 0 {name=l278 sig_type=std_logic lab=gr}
C {lab_pin.sym} 100 3070 0 0 {name=l279 sig_type=std_logic lab=gr1}
C {lab_pin.sym} 80 3040 0 0 {name=l280 sig_type=std_logic lab=VSSA}
T {2 x 100 kohm with XC3, ramp of about 20 ns} 160 3030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 3040 0 0 {name=R2 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 3010 0 0 {name=l281 sig_type=std_logic lab=gr1}
C {lab_pin.sym} 520 3070 0 0 {name=l282 sig_type=std_logic lab=g}
C {lab_pin.sym} 500 3040 0 0 {name=l283 sig_type=std_logic lab=VSSA}
T {series segment} 580 3030 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 3040 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 940 3010 0 0 {name=l119 sig_type=std_logic lab=g}
C {lab_pin.sym} 940 3070 0 0 {name=l120 sig_type=std_logic lab=VSSA}
T {ramp cap} 1000 3030 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IN}
C {ipin.sym} -300 30 0 0 {name=p1 lab=PD}
C {iopin.sym} -300 60 0 0 {name=p2 lab=VDDA}
C {iopin.sym} -300 90 0 0 {name=p3 lab=VSSA}
