uq buffer and load transconductor loop gain at lock

.include $ROOT/spice/uq_section.sp
.include $ROOT/spice/uq_chain.sp

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VPD pd 0 0
XBIAS vdda 0 pd 0 nb pb vcm vcmok uq_bias
CWNB nb 0 40f
CWVCM vcm 0 40f
VCTL vctrl 0 0.6

* CHAIN WITH TAP LOADS
* The input source is set to this run's VCM.
VIN in_src 0 dc 1.1 ac 1
RIN in_src inb 1k
XCHAIN inb t0 t1 t2 t3 t4 vcm vctrl nb pd vdda 0 uq_chain
XDREF t0 pd vdda 0 uq_zcd_dummy
XDBACK t4 pd vdda 0 uq_zcd_dummy
XMIX1 t1 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX2 t2 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX3 t3 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XMIX4 t4 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

* SECTION WITH THE LOAD LOOP OPENED
* A replica of S1 with the load transconductor's feedback taken through a
* large inductor, so the probe sees the node with all of its real loads.
XBREP inb trep vctrl nb vdda 0 uq_buf
XCREPT trep 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XDREP trep pd vdda 0 uq_zcd_dummy
CWREP trep 0 15f
XCREP xrep trep sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
XTREP vcm trep xrep vctrl nb vdda 0 uq_ota_tune
XLREP vcm lin xrep vctrl nb vdda 0 uq_ota
CWX xrep 0 5f
LBREAK xrep lin 1e6
CBREAK lin probe 1
VPROBE probe 0 dc 0 ac 0
XBNEXT xrep tnext vctrl nb vdda 0 uq_buf
XSNEXT tnext xnext vcm vctrl nb vdda 0 uq_section
XBLAST xnext tlast vctrl nb vdda 0 uq_buf
XCNEXT tnext 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1
XDNEXT tnext pd vdda 0 uq_zcd_dummy
CWNEXT tnext 0 15f
XCLAST tlast 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1

.control
set num_threads=1

* INPUT AT VCM
op
let vcm_dc = v(vcm)
if vcm_dc < 0.5
  echo "VCM did not start"
  quit 1
end
alter vin dc = vcm_dc
echo "vcm_v = $&vcm_dc"
destroy all

save v(inb) v(t0) v(t1) v(t2) v(t3) v(t4) v(xchain.x1) v(xchain.x2) v(xchain.x3) v(xchain.x4) v(xrep) v(lin)
let pmbuf = 180
let pmload = 180
let flist = vector(3)
let flist[0] = 12e6
let flist[1] = 20e6
let flist[2] = 30e6
let n = 0
while n < 3
  let fs = flist[n]

  * LOCK SEARCH
  alter @vin[acmag] = 1
  alter @vprobe[acmag] = 0
  let lo = 0.2
  let hi = 1.2
  let step = 0
  while step < 18
    let mid = (lo + hi) / 2
    alter vctl dc = $&mid
    ac lin 1 $&fs $&fs
    let total = 0
    let lag = -180 / pi * ph(-v(t1) / v(t0))
    if lag < 0
      let lag = lag + 360
    end
    let total = total + lag
    let lag = -180 / pi * ph(-v(t2) / v(t1))
    if lag < 0
      let lag = lag + 360
    end
    let total = total + lag
    let lag = -180 / pi * ph(-v(t3) / v(t2))
    if lag < 0
      let lag = lag + 360
    end
    let total = total + lag
    let lag = -180 / pi * ph(-v(t4) / v(t3))
    if lag < 0
      let lag = lag + 360
    end
    let total = total + lag
    if total > 360
      let lo = mid
    else
      let hi = mid
    end
    let step = step + 1
  end
  if hi > 1.19
    echo "lock search railed at $&fs Hz"
    quit 1
  end
  if lo < 0.21
    echo "lock search railed at $&fs Hz"
    quit 1
  end

  * BUFFER LOOP GAIN
  * Each buffer closes its loop inside the cell, so its loop gain is taken from
  * the closed-loop response H as H / (1 - H). Far above crossover H is set by
  * feedthrough and the ratio is noise, so only the first crossing counts.
  ac dec 40 1e5 2e9
  let k = 0
  while k < 5
    if k = 0
      let hcl = v(t0) / v(inb)
    end
    if k = 1
      let hcl = v(t1) / v(xchain.x1)
    end
    if k = 2
      let hcl = v(t2) / v(xchain.x2)
    end
    if k = 3
      let hcl = v(t3) / v(xchain.x3)
    end
    if k = 4
      let hcl = v(t4) / v(xchain.x4)
    end
    let loop = hcl / (1 - hcl)
    let lmag = mag(loop)
    let lph = 180 / pi * cph(loop)
    let cnt = 0
    let npts = length(lmag)
    while cnt < npts
      if lmag[cnt] < 1
        break
      end
      let cnt = cnt + 1
    end
    if cnt < 1
      echo "buffer loop gain below one"
      quit 1
    end
    if cnt > length(lmag) - 1
      echo "buffer loop gain has no crossover"
      quit 1
    end
    let i0 = cnt - 1
    let frac = db(lmag[i0]) / (db(lmag[i0]) - db(lmag[cnt]))
    let phu = lph[i0] + frac * (lph[cnt] - lph[i0])
    let ugf = real(frequency[i0]) * (real(frequency[cnt]) / real(frequency[i0])) ^ frac
    let pm = 180 + phu
    echo "buffer $&k at $&fs Hz: crossover $&ugf Hz, margin $&pm deg"
    if pm < pmbuf
      let pmbuf = pm
    end
    let k = k + 1
  end

  * LOAD LOOP GAIN
  alter @vin[acmag] = 0
  alter @vprobe[acmag] = 1
  ac dec 40 1e5 2e9
  let loop = -v(xrep) / v(lin)
  let lmag = mag(loop)
  let lph = 180 / pi * cph(loop)
  let cnt = 0
  let npts = length(lmag)
  while cnt < npts
    if lmag[cnt] < 1
      break
    end
    let cnt = cnt + 1
  end
  if cnt < 1
    echo "load loop gain below one"
    quit 1
  end
  if cnt > length(lmag) - 1
    echo "load loop gain has no crossover"
    quit 1
  end
  let i0 = cnt - 1
  let frac = db(lmag[i0]) / (db(lmag[i0]) - db(lmag[cnt]))
  let phl = lph[i0] + frac * (lph[cnt] - lph[i0])
  let ugfl = real(frequency[i0]) * (real(frequency[cnt]) / real(frequency[i0])) ^ frac
  let pm = 180 + phl
  echo "load at $&fs Hz: crossover $&ugfl Hz, margin $&pm deg"
  if pm < pmload
    let pmload = pm
  end
  let n = n + 1
end

echo "buffer_pm_deg = $&pmbuf"
echo "load_pm_deg = $&pmload"
quit
.endc
.end
