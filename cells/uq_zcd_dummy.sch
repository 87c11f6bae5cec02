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
T {SECOND STAGE} 0 1340 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1440 0 0 {name=C5 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 1410 0 0 {name=l44 sig_type=std_logic lab=e}
C {lab_pin.sym} 100 1470 0 0 {name=l45 sig_type=std_logic lab=b}
T {100 fF, bottom plate on b} 160 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1440 0 0 {name=M30 L=1 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1410 0 1 {name=l46 sig_type=std_logic lab=f}
C {lab_pin.sym} 500 1440 0 0 {name=l47 sig_type=std_logic lab=e}
C {lab_pin.sym} 540 1470 0 1 {name=l48 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 540 1440 0 1 {name=l49 sig_type=std_logic lab=VSSA}
T {no feedback cap} 580 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1440 0 0 {name=M31 L=1 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 1410 0 1 {name=l50 sig_type=std_logic lab=hd3}
C {lab_pin.sym} 920 1440 0 0 {name=l51 sig_type=std_logic lab=e}
C {lab_pin.sym} 960 1470 0 1 {name=l52 sig_type=std_logic lab=f}
C {lab_pin.sym} 960 1440 0 1 {name=l53 sig_type=std_logic lab=VDDA}
T {same as the first stage} 1000 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1360 1440 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1380 1410 0 1 {name=l54 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1340 1440 0 0 {name=l55 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1380 1470 0 1 {name=l56 sig_type=std_logic lab=hd3}
C {lab_pin.sym} 1380 1440 0 1 {name=l57 sig_type=std_logic lab=VDDA}
T {high Vt header, low leakage in power-down} 1420 1430 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1640 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1610 0 1 {name=l58 sig_type=std_logic lab=f}
C {lab_pin.sym} 80 1640 0 0 {name=l59 sig_type=std_logic lab=PD}
C {lab_pin.sym} 120 1670 0 1 {name=l60 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 1640 0 1 {name=l61 sig_type=std_logic lab=VSSA}
T {parks f low} 160 1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 1640 0 0 {name=M36 L=2 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1610 0 1 {name=l300 sig_type=std_logic lab=f}
C {lab_pin.sym} 500 1640 0 0 {name=l301 sig_type=std_logic lab=f}
C {lab_pin.sym} 540 1670 0 1 {name=l302 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 540 1640 0 1 {name=l303 sig_type=std_logic lab=VSSA}
T {1/8 of M30, bias loop gain near 17 dB} 580 1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 1640 0 0 {name=M37 L=2 W=1.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 960 1610 0 1 {name=l304 sig_type=std_logic lab=hd3}
C {lab_pin.sym} 920 1640 0 0 {name=l305 sig_type=std_logic lab=f}
C {lab_pin.sym} 960 1670 0 1 {name=l306 sig_type=std_logic lab=f}
C {lab_pin.sym} 960 1640 0 1 {name=l307 sig_type=std_logic lab=VDDA}
T {1/8 of M31, off with the header in power-down} 1000 1630 0 0 0.25 0.25 {}
T {SECOND FEEDBACK} 0 1740 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1840 0 0 {name=R30 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1810 0 0 {name=l248 sig_type=std_logic lab=f}
C {lab_pin.sym} 100 1870 0 0 {name=l249 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 1840 0 0 {name=l250 sig_type=std_logic lab=VSSA}
T {10 x 100 kohm, fast self-bias after release} 160 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 1840 0 0 {name=R31 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 1810 0 0 {name=l251 sig_type=std_logic lab=s1}
C {lab_pin.sym} 520 1870 0 0 {name=l252 sig_type=std_logic lab=s2}
C {lab_pin.sym} 500 1840 0 0 {name=l253 sig_type=std_logic lab=VSSA}
T {series segment} 580 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 1840 0 0 {name=R32 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 1810 0 0 {name=l254 sig_type=std_logic lab=s2}
C {lab_pin.sym} 940 1870 0 0 {name=l255 sig_type=std_logic lab=s3}
C {lab_pin.sym} 920 1840 0 0 {name=l256 sig_type=std_logic lab=VSSA}
T {series segment} 1000 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 1840 0 0 {name=R33 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1810 0 0 {name=l257 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1360 1870 0 0 {name=l258 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1340 1840 0 0 {name=l259 sig_type=std_logic lab=VSSA}
T {series segment} 1420 1830 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 2040 0 0 {name=R34 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 2010 0 0 {name=l260 sig_type=std_logic lab=s4}
C {lab_pin.sym} 100 2070 0 0 {name=l261 sig_type=std_logic lab=s5}
C {lab_pin.sym} 80 2040 0 0 {name=l262 sig_type=std_logic lab=VSSA}
T {series segment} 160 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2040 0 0 {name=R35 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 2010 0 0 {name=l263 sig_type=std_logic lab=s5}
C {lab_pin.sym} 520 2070 0 0 {name=l264 sig_type=std_logic lab=s6}
C {lab_pin.sym} 500 2040 0 0 {name=l265 sig_type=std_logic lab=VSSA}
T {series segment} 580 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 940 2040 0 0 {name=R36 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 940 2010 0 0 {name=l266 sig_type=std_logic lab=s6}
C {lab_pin.sym} 940 2070 0 0 {name=l267 sig_type=std_logic lab=s7}
C {lab_pin.sym} 920 2040 0 0 {name=l268 sig_type=std_logic lab=VSSA}
T {series segment} 1000 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 2040 0 0 {name=R37 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 2010 0 0 {name=l269 sig_type=std_logic lab=s7}
C {lab_pin.sym} 1360 2070 0 0 {name=l270 sig_type=std_logic lab=s8}
C {lab_pin.sym} 1340 2040 0 0 {name=l271 sig_type=std_logic lab=VSSA}
T {series segment} 1420 2030 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 2240 0 0 {name=R38 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 2210 0 0 {name=l272 sig_type=std_logic lab=s8}
C {lab_pin.sym} 100 2270 0 0 {name=l273 sig_type=std_logic lab=s9}
C {lab_pin.sym} 80 2240 0 0 {name=l274 sig_type=std_logic lab=VSSA}
T {series segment} 160 2230 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 2240 0 0 {name=R39 L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 2210 0 0 {name=l275 sig_type=std_logic lab=s9}
C {lab_pin.sym} 520 2270 0 0 {name=l276 sig_type=std_logic lab=e}
C {lab_pin.sym} 500 2240 0 0 {name=l277 sig_type=std_logic lab=VSSA}
T {series segment} 580 2230 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 940 2440 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 960 2410 0 1 {name=l76 sig_type=std_logic lab=e}
C {lab_pin.sym} 920 2440 0 0 {name=l77 sig_type=std_logic lab=gs}
C {lab_pin.sym} 960 2470 0 1 {name=l78 sig_type=std_logic lab=f}
C {lab_pin.sym} 960 2440 0 1 {name=l79 sig_type=std_logic lab=VSSA}
T {shorts e to f during start-up} 1000 2430 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2440 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 2410 0 1 {name=l80 sig_type=std_logic lab=e}
C {lab_pin.sym} 1340 2440 0 0 {name=l81 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1380 2470 0 1 {name=l82 sig_type=std_logic lab=f}
C {lab_pin.sym} 1380 2440 0 1 {name=l83 sig_type=std_logic lab=VDDA}
T {cancels the NMOS charge injection} 1420 2430 0 0 0.25 0.25 {}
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
T {THRESHOLD} 0 3140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 3240 0 0 {name=M12 L=1 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 3210 0 1 {name=l121 sig_type=std_logic lab=c}
C {lab_pin.sym} 80 3240 0 0 {name=l122 sig_type=std_logic lab=f}
C {lab_pin.sym} 120 3270 0 1 {name=l123 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 120 3240 0 1 {name=l124 sig_type=std_logic lab=VSSA}
T {copy of the second stage, same trip} 160 3230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 3240 0 0 {name=M13 L=1 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 3210 0 1 {name=l125 sig_type=std_logic lab=hd2}
C {lab_pin.sym} 500 3240 0 0 {name=l126 sig_type=std_logic lab=f}
C {lab_pin.sym} 540 3270 0 1 {name=l127 sig_type=std_logic lab=c}
C {lab_pin.sym} 540 3240 0 1 {name=l128 sig_type=std_logic lab=VDDA}
T {copy of the second stage} 580 3230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 3240 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 960 3210 0 1 {name=l129 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 920 3240 0 0 {name=l130 sig_type=std_logic lab=PD}
C {lab_pin.sym} 960 3270 0 1 {name=l131 sig_type=std_logic lab=hd2}
C {lab_pin.sym} 960 3240 0 1 {name=l132 sig_type=std_logic lab=VDDA}
T {matches the second header drop} 1000 3230 0 0 0.25 0.25 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=IN}
C {ipin.sym} -300 30 0 0 {name=p1 lab=PD}
C {iopin.sym} -300 60 0 0 {name=p2 lab=VDDA}
C {iopin.sym} -300 90 0 0 {name=p3 lab=VSSA}
