.subckt uq_chain INB T0 T1 T2 T3 T4 VCM VCTRL NB PD VDDA VSSA

* INPUT BUFFER
XB0 INB T0 VCTRL NB VDDA VSSA uq_buf

* SECTIONS AND TAP BUFFERS
XS1 T0 X1 VCM VCTRL NB VDDA VSSA uq_section
XB1 X1 T1 VCTRL NB VDDA VSSA uq_buf
XS2 T1 X2 VCM VCTRL NB VDDA VSSA uq_section
XB2 X2 T2 VCTRL NB VDDA VSSA uq_buf
XS3 T2 X3 VCM VCTRL NB VDDA VSSA uq_section
XB3 X3 T3 VCTRL NB VDDA VSSA uq_buf
XS4 T3 X4 VCM VCTRL NB VDDA VSSA uq_section
XB4 X4 T4 VCTRL NB VDDA VSSA uq_buf

* DUMMY SECTION ON T4
* Its reference comes through a filter. Its input pair feeds a share of T4
* into VCM, which the four sections cancel among themselves and nothing
* cancels for a fifth. A larger cap would hold VCM5 better but adds to the
* load that VCM settles with at wake-up.
XRF1 VCM VCMF1 VSSA sky130_fd_pr__res_high_po_0p35 L=55 mult=1 $ 4 x 50 kohm, no taller than the detector load
XRF2 VCMF1 VCMF2 VSSA sky130_fd_pr__res_high_po_0p35 L=55 mult=1 $ series segment
XRF3 VCMF2 VCMF3 VSSA sky130_fd_pr__res_high_po_0p35 L=55 mult=1 $ series segment
XRF4 VCMF3 VCM5 VSSA sky130_fd_pr__res_high_po_0p35 L=55 mult=1 $ series segment
XCF VCM5 VSSA sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 $ 0.5 pF, pole near 1.5 MHz
XS5 T4 X5 VCM5 VCTRL NB VDDA VSSA uq_section
XB5 X5 T5 VCTRL NB VDDA VSSA uq_buf
XC5 T5 VSSA sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

* TAP LOADS
* T0 carries a 100 fF MIM in place of the mixer, and T1 to T3 a dummy detector.
* The real detectors on T0 and T4 and the mixer's 100 fF on T1 to T4 are
* placed outside this cell.
XC0 T0 VSSA sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XD1 T1 PD VDDA VSSA uq_zcd_dummy
XD2 T2 PD VDDA VSSA uq_zcd_dummy
XD3 T3 PD VDDA VSSA uq_zcd_dummy

.ends uq_chain
