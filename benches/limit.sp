shunt limiter clamp, stability and idle current
* ---------------------------------------------------------------------------
* limit.sp  Shunt limiter clamp, stability and idle current
* ---------------------------------------------------------------------------
.option method=gear

* ------------------------------------------------------------ high range, 1 nF
* The rectifier is a current source: 0.5 mA from 1 us, halved at 20 us and
* restored at 30 us to show the settling in both directions.
Irect 0 vrf pwl(0 0 1u 0 1.01u 0.5m 20u 0.5m 20.01u 0.25m 30u 0.25m 30.01u 0.5m 40u 0.5m)
Cstore vrf 0 1n
Vsense vrf vrflimit 0
Xlimit vrflimit 0 bayrex_limit

* ------------------------------------------------------------ low range, 22 pF
Irectlow 0 vrflow pwl(0 0 1u 0 1.01u 50u 40u 50u)
Cstorelow vrflow 0 22p
Xlimitlow vrflow 0 bayrex_limit

* ------------------------------------------------------------ idle current
V12 v12 0 1.2
Xlimit12 v12 0 bayrex_limit
V15 v15 0 1.5
Xlimit15 v15 0 bayrex_limit

.control
set num_threads=1
tran 2n 40u

* clamp and stability
meas tran vrf_peak_v max v(vrf) from=1u to=20u
meas tran vrf_clamp_v avg v(vrf) from=18u to=20u
meas tran ripple pp v(vrf) from=15u to=20u
meas tran vrf_half_v avg v(vrf) from=28u to=30u
meas tran restep max v(vrf) from=30u to=40u
meas tran settled avg v(vrf) from=38u to=40u

* settling after the step down and the step up
meas tran dip min v(vrf) from=20u to=30u
meas tran ring_down pp v(vrf) from=25u to=30u
meas tran ring_up pp v(vrf) from=35u to=40u

* shunt current while the 0.5 V/us ramp passes 1.2 V
meas tran t12 when v(vrf)=1.2 rise=1
meas tran iramp find i(Vsense) at=t12

* low range
meas tran vrf_low_peak_v max v(vrflow) from=1u to=40u
meas tran vrf_low_clamp_v avg v(vrflow) from=38u to=40u
meas tran low_ripple pp v(vrflow) from=30u to=40u

* idle current
meas tran i12 avg i(V12) from=1u to=40u
meas tran i15 avg i(V15) from=1u to=40u

let vrf_ripple_mv = ripple * 1e3
let vrf_low_ripple_mv = low_ripple * 1e3
let vrf_step_over_mv = (restep - settled) * 1e3
let vrf_step_under_mv = (vrf_half_v - dip) * 1e3
let vrf_ring_down_mv = ring_down * 1e3
let vrf_ring_up_mv = ring_up * 1e3
let iramp12_na = iramp * 1e9
let ileak12_na = -i12 * 1e9
let ileak15_na = -i15 * 1e9
echo vrf_ripple_mv = $&vrf_ripple_mv
echo vrf_low_ripple_mv = $&vrf_low_ripple_mv
echo vrf_step_over_mv = $&vrf_step_over_mv
echo vrf_step_under_mv = $&vrf_step_under_mv
echo vrf_ring_down_mv = $&vrf_ring_down_mv
echo vrf_ring_up_mv = $&vrf_ring_up_mv
echo iramp12_na = $&iramp12_na
echo ileak12_na = $&ileak12_na
echo ileak15_na = $&ileak15_na
.endc
.end
