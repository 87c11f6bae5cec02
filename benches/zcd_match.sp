Zero-crossing detector pair, offset from mismatch

.csparam vth={vddd/2}
.csparam freq={freq}

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vpd pd 0 0
XBIAS vdda 0 pd 0 nb pb vcm vcmok uq_bias
Cnb nb 0 1p
Cpb pb vdda 1p

* TAPS
* One 43 mV source on VCM drives both detectors through equal tap impedances.
Vsig src vcm sin(0 43m {freq} 0)
Rtap1 src in1 1k
Rtap2 src in2 1k
Cmixer1 in1 0 100f
Cmixer2 in2 0 100f

* DETECTORS AND PFD INPUT LOAD
X1 in1 out1 pd vdda vddd 0 0 uq_zcd
X2 in2 out2 pd vdda vddd 0 0 uq_zcd
Cload1 out1 0 5f
Cload2 out2 0 5f

.control
set num_threads=1
save v(src) v(vcm) v(out1) v(out2)
tran 50p 600n

* EDGE TIMES
let period = 1/freq
let count = 4
let skew_sum = 0
let delay_sum = 0
let k = 0
while k < count
  let tstart = 400n - period/4 + k*period
  let tin = -1
  let tout1 = -1
  let tout2 = -1
  meas tran tin when v(src)=v(vcm) rise=1 td=$&tstart
  meas tran tout1 when v(out1)=$&vth rise=1 td=$&tin
  meas tran tout2 when v(out2)=$&vth rise=1 td=$&tin
  if tin < 0 or tout1 < 0 or tout2 < 0
    echo "zcd edge missing"
    quit 1
  end
  let skew_sum = skew_sum + (tout1 - tout2)
  let delay_sum = delay_sum + (tout1 - tin)
  let k = k + 1
end
let zcd_offset_deg = skew_sum/count*freq*360
let zcd_delay_ns = delay_sum/count*1e9
if zcd_delay_ns < 0 or zcd_delay_ns > 20
  echo "zcd delay out of range"
  quit 1
end

echo "zcd_offset_deg = $&zcd_offset_deg"
echo "zcd_delay_ns = $&zcd_delay_ns"
quit 0
.endc
.end
