bias start-up with both comparators as its load
* ---------------------------------------------------------------------------
* bias_start.sp  Bias start-up after EN rising and after a VDD ramp
* ---------------------------------------------------------------------------
* start_us counts until the probe current stays within 10 % of its settled
* value, so the start-up overshoot is covered as well. Both cases begin from
* an operating point that has one solution (EN low, or VDD at 0 V).
.option method=gear

* ------------------------------------------------------------ case A: EN step
Vdda vdda 0 {vdd}
Vena ena_drive 0 pulse(0 {vdd} 1u 1n 1n 100u 200u)
Rena ena_drive ena 1k
Xbiasa ena pbiasa vdda 0 bayrex_bias
Xloa tap v400 loa ena pbiasa vdda 0 bayrex_comp
Xhia tap v600 hia ena pbiasa vdda 0 bayrex_comp
Vsensea vdda sensea 0
Xprobea loada pbiasa sensea vdda sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
Xloada loada loada 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------ case B: VDD ramp
* EN is already high, so it rises with the rail it comes from.
Vddb vddb 0 pwl(0 0 1u 0 2u {vdd})
Venb enb_drive 0 pwl(0 0 1u 0 2u {vdd})
Renb enb_drive enb 1k
Xbiasb enb pbiasb vddb 0 bayrex_bias
Xlob tap v400 lob enb pbiasb vddb 0 bayrex_comp
Xhib tap v600 hib enb pbiasb vddb 0 bayrex_comp
Vsenseb vddb senseb 0
Xprobeb loadb pbiasb senseb vddb sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6
Xloadb loadb loadb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator inputs
Vtap tap 0 0.5
V400 v400 0 0.4
V600 v600 0 0.6

.control
set num_threads=1
tran 2n 14u

* settled probe current, then the last time each case sits outside 10 % of it
let ia = i(Vsensea)
let ib = i(Vsenseb)
meas tran ia_settled avg ia from=12u to=14u
meas tran ib_settled avg ib from=12u to=14u
let outa = abs(ia - ia_settled) gt 0.1*ia_settled
let outb = abs(ib - ib_settled) gt 0.1*ib_settled
let start_en_us = (vecmax(time * outa) - 1u) * 1e6
let start_ramp_us = (vecmax(time * outb) - 2u) * 1e6
if start_ramp_us < 0
  let start_ramp_us = 0
end
let start_us = start_en_us
if start_ramp_us > start_en_us
  let start_us = start_ramp_us
end

* overshoot of the probe current during start-up
meas tran ia_peak max ia from=1u to=12u
meas tran ib_peak max ib from=0u to=12u
let iprobe_na = ia_settled * 1e9
let overshoot_en = ia_peak / ia_settled
let overshoot_ramp = ib_peak / ib_settled
echo start_en_us = $&start_en_us
echo start_ramp_us = $&start_ramp_us
echo start_us = $&start_us
echo iprobe_na = $&iprobe_na
echo overshoot_en = $&overshoot_en
echo overshoot_ramp = $&overshoot_ramp
.endc
.end
