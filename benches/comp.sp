comparator delay, control current and ladder thresholds
* ---------------------------------------------------------------------------
* comp.sp  Comparator delay, control current and ladder check
* ---------------------------------------------------------------------------
.option method=gear

* ------------------------------------------------------------ supplies
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ven en_drive 0 pulse(0 {vdd} 1u 1n 1n 100u 200u)
Ren en_drive en 1k

* ------------------------------------------------------------ analog blocks
Xbias en pbias vdd 0 bayrex_bias
Xladder vref en v600 v400 0 bayrex_ladder
Xlow tap v400 cmp_lo en pbias vdd 0 bayrex_comp
Xhigh tap v600 cmp_hi en pbias vdd 0 bayrex_comp
Clo cmp_lo 0 5f
Chi cmp_hi 0 5f

* ------------------------------------------------------------ input
* Each edge starts 100 mV on the far side of its threshold and ends 10 mV past it.
Vtap tap 0 pwl(0 0.3 10u 0.3 10.001u 0.41 20u 0.41 20.001u 0.5 25u 0.5 25.001u 0.39
+ 30u 0.39 30.001u 0.5 35u 0.5 35.001u 0.61 40u 0.61 40.001u 0.7 45u 0.7 45.001u 0.59 50u 0.59)

.control
set num_threads=1
tran 2n 50u

* delays, 10 mV overdrive
meas tran lo_rise trig at=10u targ v(cmp_lo) val=0.9 rise=1 td=10u
meas tran lo_fall trig at=25u targ v(cmp_lo) val=0.9 fall=1 td=25u
meas tran hi_rise trig at=35u targ v(cmp_hi) val=0.9 rise=1 td=35u
meas tran hi_fall trig at=45u targ v(cmp_hi) val=0.9 fall=1 td=45u

* current from VDD and VREF, off and with both outputs high
let ictl = -i(Vdd) - i(Vref)
meas tran ioff avg ictl from=0.2u to=0.9u
meas tran ion avg ictl from=42u to=44.9u
meas tran iref avg i(Vref) from=8u to=9.9u

* ladder taps and every ladder node
* The 200 ns after EN rises are left out, where the switch gate couples a
* brief step onto the foot of the ladder.
meas tran v600_v find v(v600) at=9.9u
meas tran v400_v find v(v400) at=9.9u
let steady = (time lt 1u) + (time gt 1.2u)
let ladder_max = 0
let ladder_min = 10
foreach node v600 v400 xladder.foot
  let top = vecmax(v($node) * steady)
  let bottom = vecmin(v($node) * steady + 10 * (1 - steady))
  if top > ladder_max
    let ladder_max = top
  end
  if bottom < ladder_min
    let ladder_min = bottom
  end
end
let late600 = abs(v(v600) - v600_v) gt 2m
let late400 = abs(v(v400) - v400_v) gt 2m
let window = (time gt 1u) * (time lt 9.9u)
let settle600 = vecmax(time * late600 * window) - 1u
let settle400 = vecmax(time * late400 * window) - 1u

let delay_lo_rise_ns = lo_rise * 1e9
let delay_lo_fall_ns = lo_fall * 1e9
let delay_hi_rise_ns = hi_rise * 1e9
let delay_hi_fall_ns = hi_fall * 1e9
let delay_rise_ns = max(lo_rise, hi_rise) * 1e9
let delay_fall_ns = max(lo_fall, hi_fall) * 1e9
let delay_match_ns = max(abs(lo_rise - hi_rise), abs(lo_fall - hi_fall)) * 1e9
let ictl_ua = ion * 1e6
let ioff_na = ioff * 1e9
let iladder_na = -iref * 1e9
let ladder_settle_us = max(settle600, settle400) * 1e6
echo delay_lo_rise_ns = $&delay_lo_rise_ns
echo delay_lo_fall_ns = $&delay_lo_fall_ns
echo delay_hi_rise_ns = $&delay_hi_rise_ns
echo delay_hi_fall_ns = $&delay_hi_fall_ns
echo delay_rise_ns = $&delay_rise_ns
echo delay_fall_ns = $&delay_fall_ns
echo delay_match_ns = $&delay_match_ns
echo ictl_ua = $&ictl_ua
echo ioff_na = $&ioff_na
echo iladder_na = $&iladder_na
echo v600_v = $&v600_v
echo v400_v = $&v400_v
echo ladder_max_v = $&ladder_max
echo ladder_min_v = $&ladder_min
echo ladder_settle_us = $&ladder_settle_us
.endc
.end
