Zero-crossing detector delay against tap amplitude, 30 MHz

.param fif=30e6
.csparam vth={vddd/2}
.csparam fif={fif}
.csparam period={1/fif}

* SUPPLIES AND BIAS
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vpd pd 0 0
XBIAS vdda 0 pd 0 nb pb vcm vcmok uq_bias
Cnb nb 0 1p
Cpb pb vdda 1p

* TAPS
* T0's amplitude on one detector, tap 4's off-lock amplitude at high lag on the other.
Vbig srcb vcm sin(0 43m {fif} 0)
Vsmall srcs vcm sin(0 20m {fif} 0)
Rtap1 srcb in1 1k
Rtap2 srcs in2 1k
Cmixer1 in1 0 100f
Cmixer2 in2 0 100f

* DETECTORS AND PFD INPUT LOAD
X1 in1 out1 pd vdda vddd 0 0 uq_zcd
X2 in2 out2 pd vdda vddd 0 0 uq_zcd
Cload1 out1 0 5f
Cload2 out2 0 5f

.control
set num_threads=1
save v(srcb) v(vcm) v(out1) v(out2)
tran 50p 600n

* EDGE TIMES
let count = 4
let big_sum = 0
let small_sum = 0
let k = 0
while k < count
  let tstart = 450n - period/4 + k*period
  let tin = -1
  let tout1 = -1
  let tout2 = -1
  meas tran tin when v(srcb)=v(vcm) rise=1 td=$&tstart
  meas tran tout1 when v(out1)=$&vth rise=1 td=$&tin
  meas tran tout2 when v(out2)=$&vth rise=1 td=$&tin
  if tin < 0 or tout1 < 0 or tout2 < 0
    echo "zcd edge missing"
    quit 1
  end
  let big_sum = big_sum + (tout1 - tin)
  let small_sum = small_sum + (tout2 - tin)
  let k = k + 1
end
let zcd_delay_43mv_ns = big_sum/count*1e9
let zcd_delay_20mv_ns = small_sum/count*1e9
if zcd_delay_43mv_ns > period*1e9/2 or zcd_delay_20mv_ns > period*1e9/2
  echo "zcd delay out of range"
  quit 1
end
let zcd_amp_delay_ns = zcd_delay_20mv_ns - zcd_delay_43mv_ns
let zcd_amp_delay_deg = zcd_amp_delay_ns*1e-9*fif*360

echo "zcd_delay_43mv_ns = $&zcd_delay_43mv_ns"
echo "zcd_delay_20mv_ns = $&zcd_delay_20mv_ns"
echo "zcd_amp_delay_ns = $&zcd_amp_delay_ns"
echo "zcd_amp_delay_deg = $&zcd_amp_delay_deg"
quit 0
.endc
.end
