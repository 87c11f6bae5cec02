uq_ota transconductance against vctrl

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VPD pd 0 0
XBIAS vdda 0 pd 0 nb pb vcm vcmok uq_bias
CWNB nb 0 40f
CWVCM vcm 0 40f
VCTL vctrl 0 0

* TRANSCONDUCTORS
* Two copies with the input offset by +1 mV and -1 mV from VCM. The inputs and
* outputs are held by sources set to this run's VCM, because VCM itself is a
* filtered node that cannot take the output current.
VPOS inpos 0 1.101
VNEG inneg 0 1.099
VOPOS outpos 0 1.1
VONEG outneg 0 1.1
XPOS inpos vcm outpos vctrl nb vdda 0 uq_ota
XNEG inneg vcm outneg vctrl nb vdda 0 uq_ota

.control
set num_threads=1

* INPUTS AT VCM
op
let vcm_dc = v(vcm)
if vcm_dc < 0.5
  echo "ota_gm: VCM did not start"
  quit 1
end
let vpos = vcm_dc + 1m
let vneg = vcm_dc - 1m
alter vpos dc = vpos
alter vneg dc = vneg
alter vopos dc = vcm_dc
alter voneg dc = vcm_dc
echo "vcm_v = $&vcm_dc"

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
