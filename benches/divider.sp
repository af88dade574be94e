V_RF divider ratio, current and ramp tracking in both ranges
* ---------------------------------------------------------------------------
* divider.sp  Divider ratio, current and ramp tracking, both ranges
* ---------------------------------------------------------------------------
.option method=gear

* ------------------------------------------------------------ stimulus
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Ven en_drive 0 pulse(0 {vdd} 2u 1n 1n 100u 200u)
Ren en_drive en 1k
Vlow low_drive 0 0
Rlow low_drive range_low 1k
Vhigh high_drive 0 {vdd}
Rhigh high_drive range_high 1k
Vrf vrf 0 pwl(0 1.0 12u 1.0 12.01u 0.2 16u 0.2 18.6u 1.5 20u 1.5)

* ------------------------------------------------------------ off, at the clamp level
Vrfoff vrfoff 0 1.95
Voff off_drive 0 0
Roff off_drive en_off 1k
Xdivoff vrfoff en_off range_low tapoff 0 bayrex_divider

* ------------------------------------------------------------ low range
Vsenselow vrf vrflow 0
Xdivlow vrflow en range_low taplow 0 bayrex_divider
Xbiaslow en pbiaslow vdd 0 bayrex_bias
Xladlow vref en v600low v400low 0 bayrex_ladder
Xlolow taplow v400low lolow en pbiaslow vdd 0 bayrex_comp
Xhilow taplow v600low hilow en pbiaslow vdd 0 bayrex_comp

* ------------------------------------------------------------ high range
Vsensehigh vrf vrfhigh 0
Xdivhigh vrfhigh en range_high taphigh 0 bayrex_divider
Xbiashigh en pbiashigh vdd 0 bayrex_bias
Xladhigh vref en v600high v400high 0 bayrex_ladder
Xlohigh taphigh v400high lohigh en pbiashigh vdd 0 bayrex_comp
Xhihigh taphigh v600high hihigh en pbiashigh vdd 0 bayrex_comp

.control
set num_threads=1
tran 2n 20u

* ratio and current at V_RF = 1 V
meas tran ratio_low find v(taplow) at=11.9u
meas tran ratio_high find v(taphigh) at=11.9u
meas tran ilow avg i(Vsenselow) from=10u to=11.9u
meas tran ihigh avg i(Vsensehigh) from=10u to=11.9u
meas tran ioff avg i(Vrfoff) from=1u to=2u

* settling after EN rises, to 2 mV
let errlow = abs(v(taplow) - ratio_low) gt 2m
let errhigh = abs(v(taphigh) - ratio_high) gt 2m
let window = (time gt 2u) * (time lt 11.9u)
let settle_low = vecmax(time * errlow * window) - 2u
let settle_high = vecmax(time * errhigh * window) - 2u

* tracking over the comparator window during the ramp
let ramp = (time gt 16u) * (time lt 18.6u)
let inlow = ramp * (v(taplow) gt 0.35) * (v(taplow) lt 0.7)
let inhigh = ramp * (v(taphigh) gt 0.35) * (v(taphigh) lt 0.7)
let tracklow = abs(v(taplow) / v(vrf) / ratio_low - 1) * inlow
let trackhigh = abs(v(taphigh) / v(vrf) / ratio_high - 1) * inhigh
let track_low_pct = vecmax(tracklow) * 100
let track_high_pct = vecmax(trackhigh) * 100

let i_low_na = ilow * 1e9
let i_high_na = ihigh * 1e9
let ioff_na = -ioff * 1e9
let settle_low_us = settle_low * 1e6
let settle_high_us = settle_high * 1e6
echo ratio_low = $&ratio_low
echo ratio_high = $&ratio_high
echo i_low_na = $&i_low_na
echo i_high_na = $&i_high_na
echo ioff_na = $&ioff_na
echo settle_low_us = $&settle_low_us
echo settle_high_us = $&settle_high_us
echo track_low_pct = $&track_low_pct
echo track_high_pct = $&track_high_pct
.endc
.end
