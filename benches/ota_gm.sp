uq_ota transconductance against vctrl

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VCM vcm 0 1.1
IREF 0 nb 10u
XMNB nb nb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VCTL vctrl 0 0

* TRANSCONDUCTORS
* Two copies with the input offset by +1 mV and -1 mV, outputs held at VCM.
VPOS inpos 0 1.101
VNEG inneg 0 1.099
VOPOS outpos vcm 0
VONEG outneg vcm 0
XPOS inpos vcm outpos vctrl nb vdda 0 uq_ota
XNEG inneg vcm outneg vctrl nb vdda 0 uq_ota

.control
set num_threads=1
save v(vctrl) i(vopos) i(voneg) v(xpos.tail) @m.xpos.xmt1.msky130_fd_pr__nfet_01v8[vdsat] i(vdda)
dc vctl 0 1.5 0.005
let gm = (i(vopos) - i(voneg)) / 2e-3
let margin = v(xpos.tail) - @m.xpos.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
let vc = v(vctrl)
let last = length(gm) - 1

* FLOOR
let gmfloor = gm[0] * 1e6
if gmfloor < 1
  echo "no transconductance at the floor"
  quit 1
end

* PEAK
* Past the peak the mirror runs out of headroom and gm falls again, so the
* range ends there.
let kpk = 0
let k = 0
while k < length(gm)
  if gm[k] > gm[kpk]
    let kpk = k
  end
  let k = k + 1
end
let gmpeak = gm[kpk] * 1e6
let vcpeak = vc[kpk]
let marginpeak = margin[kpk] * 1e3

* TOP OF THE RANGE
let k = 0
while k < kpk
  if gm[k] >= 330e-6
    break
  end
  let k = k + 1
end
if gm[k] < 330e-6
  echo "transconductance peaks at $&gmpeak uS, below 330 uS"
  quit 1
end
let vc330 = vc[k]
let margin330 = margin[k] * 1e3

echo "gm_floor_us = $&gmfloor"
echo "gm_max_us = $&gmpeak"
echo "vctrl_max_v = $&vcpeak"
echo "tail_margin_max_mv = $&marginpeak"
echo "vctrl_330us_v = $&vc330"
echo "tail_margin_mv = $&margin330"
quit
.endc
.end
