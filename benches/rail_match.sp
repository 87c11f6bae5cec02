uq_rail trip points over mismatch

.include $ROOT/spice/uq_gates.sp

.csparam vddd = {vddd}

* SUPPLIES
VDDA vdda 0 dc {vdd}
VDDD vddd 0 dc {vddd}
VPD pd 0 dc 0

* VCTRL FROM THE LOOP CAPACITOR'S SIDE
VCTL vctl 0 dc 0.6
RCTL vctl vctrl 1k

* BIAS AND FLAGS
XBIAS vdda 0 pd 0 nb pb vcm vcmok uq_bias
XRAIL vctrl pb pd rail_hi_a rail_lo_a vdda 0 uq_rail

* SEQUENCER INPUT BUFFERS
XRHI rail_hi_a rail_hi vddd 0 uq_buf2
XRLO rail_lo_a rail_lo vddd 0 uq_buf2

.control
set num_threads=1
.include $ROOT/benches/rail_trip.ctl
echo "rail_low_v = $trip_low"
echo "rail_high_v = $trip_high"
quit 0
.endc
.end
