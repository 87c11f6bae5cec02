ZCD delay, matching and start-up from power-down

* SOURCES
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vpd pd 0 pulse({vdd} 0 100n 100p 100p 1 2)
Vsig src 0 sin(1.1 0.05 {freq} 0)

* TAPS
Rtap1 src in1 1k
Rtap2 src in2 1k
Ctap1 in1 0 100f
Ctap2 in2 0 100f

* DETECTORS
X1 in1 out1 pd vdda vddd 0 0 uq_zcd
X2 in2 out2 pd vdda vddd 0 0 uq_zcd
Cload1 out1 0 5f
Cload2 out2 0 5f

.csparam vth={vddd/2}
.csparam period={1/freq}

.control
set num_threads=1
save v(in1) v(in2) v(out1) v(out2) i(Vdda) i(Vddd)
tran 20p 1.4u

let tpd = 100n

* LEAKAGE AND CURRENT
meas tran ipd_dda avg i(Vdda) from=50n to=95n
meas tran ipd_ddd avg i(Vddd) from=50n to=95n
meas tran iop_dda avg i(Vdda) from=1.2u to=1.3u
meas tran iop_ddd avg i(Vddd) from=1.2u to=1.3u
let ipd_ua = -(ipd_dda + ipd_ddd)/2*1e6
let idda_ua = -iop_dda/2*1e6
let iddd_ua = -iop_ddd/2*1e6

* FINAL DELAY
let tout_end = -1
let tout2_end = -1
meas tran tin_end when v(in1)=1.1 rise=1 td=1.2u
meas tran tout_end when v(out1)=$&vth rise=1 td=$&tin_end
meas tran tin2_end when v(in2)=1.1 rise=1 td=1.2u
meas tran tout2_end when v(out2)=$&vth rise=1 td=$&tin2_end
let delay_ns = (tout_end - tin_end)*1e9
if tout_end < 0 or tout2_end < 0
  echo "zcd output edge missing"
  quit 1
end
let zcd_skew_ps = ((tout_end - tin_end) - (tout2_end - tin2_end))*1e12
if delay_ns < 0 or delay_ns > 20
  echo "zcd delay out of range"
  quit 1
end

* SETTLING
* Settled after the last cycle whose edge delay is more than 100 ps off the final delay.
let settle = 0
let tstart = tpd
while tstart < 1.15u
  let tin_k = -1
  let tout_k = -1
  meas tran tin_k when v(in1)=1.1 rise=1 td=$&tstart
  meas tran tout_k when v(out1)=$&vth rise=1 td=$&tin_k
  if tin_k < 0 or tout_k < 0
    echo "zcd edge missing"
    quit 1
  end
  let err = abs((tout_k - tin_k) - (tout_end - tin_end))
  if err > 100p
    let settle = tout_k + period - tpd
  end
  let tstart = tin_k + period/2
end
let zcd_settle_ns = settle*1e9

echo "zcd_delay_ns = $&delay_ns"
echo "zcd_skew_ps = $&zcd_skew_ps"
echo "zcd_settle_ns = $&zcd_settle_ns"
echo "zcd_idda_ua = $&idda_ua"
echo "zcd_iddd_ua = $&iddd_ua"
echo "zcd_ipd_ua = $&ipd_ua"
quit 0
.endc
.end
