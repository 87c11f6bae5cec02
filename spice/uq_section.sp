.subckt uq_section IN OUT VCM VCTRL NB VDDA VSSA

* CAPACITOR
* Bottom plate (c1, metal 3) on the driven input.
XC1 OUT IN sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* TRANSCONDUCTORS
XTUNE VCM IN OUT VCTRL NB VDDA VSSA uq_ota_tune
XLOAD VCM OUT OUT VCTRL NB VDDA VSSA uq_ota

.ends uq_section
