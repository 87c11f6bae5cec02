uq section and tap buffer: stage phase at lock and supply injection at 1 MHz

.include $ROOT/spice/uq_section.sp

.param f_if = {freq}
.csparam f_if = {f_if}

* SUPPLIES AND BIAS
VDDA vdda 0 dc {vdd} ac 0
VPD pd 0 dc 0
XBIAS vdda 0 pd 0 nb pb vcm vcmok uq_bias
CWNB nb 0 40f
CWVCM vcm 0 40f
VCTL vctrl 0 dc 0.6

* VCM PROBE
* A zero-current source with an AC part, so that the path from VCM into each
* section can be taken apart from the sections' own injection.
IVCM 0 vcm dc 0 ac 0

* INPUT FROM 1 KOHM
* The DC level is set to this run's VCM before any analysis.
VIN in_src 0 dc 1.1 ac 0
RIN in_src inb 1k
CWINB inb 0 10f

* THREE STAGES WITH TAP LOADS
* S1 with B1 and S2 with B2 are measured. S3 with B3 loads T2 as S2 loads T1.
XB0 inb t0 vctrl nb vdda 0 uq_buf
XS1 t0 x1 vcm vctrl nb vdda 0 uq_section
XB1 x1 t1 vctrl nb vdda 0 uq_buf
XS2 t1 x2 vcm vctrl nb vdda 0 uq_section
XB2 x2 t2 vctrl nb vdda 0 uq_buf
XS3 t2 x3 vcm vctrl nb vdda 0 uq_section
XB3 x3 t3 vctrl nb vdda 0 uq_buf

XD0 t0 pd vdda 0 uq_zcd_dummy
XD1 t1 pd vdda 0 uq_zcd_dummy
XD2 t2 pd vdda 0 uq_zcd_dummy
XM0 t0 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XM1 t1 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XM2 t2 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XM3 t3 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
CWT0 t0 0 15f
CWT1 t1 0 15f
CWT2 t2 0 15f
CWT3 t3 0 10f

.control
set num_threads=1
save v(inb) v(t0) v(x1) v(t1) v(x2) v(t2) v(vcm)

* INPUT AT VCM
op
let vcm_dc = v(vcm)
if vcm_dc < 0.5
  echo "section: VCM did not start"
  quit 1
end
set vcm_dc = "$&vcm_dc"
alter vin dc = $vcm_dc
alter @vin[acmag] = 1

* LOCK POINT
* Vctrl is set so that stages 1 and 2 together lag 180 degrees. Their difference
* over sqrt(2) is printed as the stage error, since it spreads as one stage does
* against an ideal one and the shift that both share is what the loop takes out.
set f_hz = "$&f_if"
set lo = 0.3
set hi = 1.3
foreach step 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alter vctl dc = $mid
  ac lin 1 $f_hz $f_hz
  let lag1 = -180 / pi * ph(-v(t1) / v(t0))
  if lag1 < 0
    let lag1 = lag1 + 360
  end
  let lag2 = -180 / pi * ph(-v(t2) / v(t1))
  if lag2 < 0
    let lag2 = lag2 + 360
  end
  if lag1 + lag2 > 180
    set lo = $mid
  else
    set hi = $mid
  end
  let difference = lag1 - lag2
  let phase_error = difference / sqrt(2)
  let gain1 = db(v(t1) / v(t0))
  set difference = "$&difference"
  set phase_error = "$&phase_error"
  set gain1 = "$&gain1"
  destroy all
end
if $hi > 1.29 or $lo < 0.31
  echo "section: lock search railed"
  quit 1
end
set vlock = $mid

* TRANSFERS AT 1 MHZ
alter vctl dc = $vlock
ac lin 1 1e6 1e6
set signal = $curplot
alter @vin[acmag] = 0
alter @ivcm[acmag] = 1
ac lin 1 1e6 1e6
set common = $curplot
alter @ivcm[acmag] = 0
alter @vdda[acmag] = 1
ac lin 1 1e6 1e6

* INJECTION OF EACH BLOCK
* Each node's ripple less what its input and VCM bring in.
let hs1 = {$signal}.v(x1) / {$signal}.v(t0)
let hs2 = {$signal}.v(x2) / {$signal}.v(t1)
let hb0 = {$signal}.v(t0) / {$signal}.v(inb)
let hb1 = {$signal}.v(t1) / {$signal}.v(x1)
let hb2 = {$signal}.v(t2) / {$signal}.v(x2)
let hv1 = ({$common}.v(x1) - hs1 * {$common}.v(t0)) / {$common}.v(vcm)
let hv2 = ({$common}.v(x2) - hs2 * {$common}.v(t1)) / {$common}.v(vcm)
let ib0 = db(v(t0) - hb0 * v(inb))
let is1 = db(v(x1) - hs1 * v(t0) - hv1 * v(vcm))
let ib1 = db(v(t1) - hb1 * v(x1))
let is2 = db(v(x2) - hs2 * v(t1) - hv2 * v(vcm))
let ib2 = db(v(t2) - hb2 * v(x2))
let ibuf = ib0
if ib1 > ibuf
  let ibuf = ib1
end
if ib2 > ibuf
  let ibuf = ib2
end
let isec = is1
if is2 > isec
  let isec = is2
end
let vcm_db = db(v(vcm))
let vcm_gain = mag(hv1)
let t1_db = db(v(t1))
let t2_db = db(v(t2))

echo "vcm_v = $vcm_dc"
echo "vctrl_lock_v = $vlock"
echo "stage_gain_db = $gain1"
echo "stage_difference_deg = $difference"
echo "stage_error_deg = $phase_error"
echo "buffer0_injection_db = $&ib0"
echo "section1_injection_db = $&is1"
echo "buffer1_injection_db = $&ib1"
echo "section2_injection_db = $&is2"
echo "buffer2_injection_db = $&ib2"
echo "buffer_injection_db = $&ibuf"
echo "section_injection_db = $&isec"
echo "vcm_ripple_db = $&vcm_db"
echo "vcm_to_node = $&vcm_gain"
echo "t1_ripple_db = $&t1_db"
echo "t2_ripple_db = $&t2_db"
quit
.endc
.end
