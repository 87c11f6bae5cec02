Loss-of-signal assert and release

.csparam vth={vddd/2}
.param per=50n

* SOURCES
Vddd vddd 0 {vddd}
Vpd pd 0 0
Vref refs refs2 pulse(0 {vddd} 100n 100p 100p {per/2-100p} {per} 20)
Vref2 refs2 0 pulse(0 {vddd} 3100n 100p 100p {per/2-100p} {per} 20)
Rref refs refin 200

* MONITOR AND SEQUENCER INPUT LOAD
X1 refin pd los vddd 0 uq_los
Clos los 0 3f

.control
set num_threads=1
save v(refin) v(los)
tran 50p 4.2u

let up_first = -1
let t_assert = -1
let t_release = -1

* REF runs from 0.1 us to 1.1 us and again from 3.1 us.
meas tran up_first when v(los)=$&vth fall=1
meas tran t_last when v(refin)=$&vth fall=1 td=1.05u
meas tran t_assert when v(los)=$&vth rise=1 td=$&t_last
meas tran t_restart when v(refin)=$&vth rise=1 td=3u
meas tran t_release when v(los)=$&vth fall=1 td=$&t_restart
let los_startup_ns = (up_first - 100n)*1e9
let los_assert_ns = (t_assert - t_last)*1e9
let los_release_ns = (t_release - t_restart)*1e9
if up_first < 0 or t_assert < 0 or t_release < 0
  echo "los edge missing"
  quit 1
end
echo "los_assert_ns = $&los_assert_ns"
echo "los_release_ns = $&los_release_ns"
echo "los_startup_ns = $&los_startup_ns"
quit 0
.endc
.end
