BAYREX leakage, RF off, V_RF held at 1.2 V
* ---------------------------------------------------------------------------
* leak.sp  current into V_RF at each stage count
* ---------------------------------------------------------------------------
.param count = 1
.param rf_dbm = -300
.param range_level = {(count <= 3)*vdd}
.param sel1 = {(count == 1)*vdd} sel2 = {(count == 2)*vdd} sel3 = {(count == 3)*vdd}
.param sel4 = {(count == 4)*vdd} sel5 = {(count == 5)*vdd} sel6 = {(count == 6)*vdd}
.param park2 = {(count < 2)*vdd} park3 = {(count < 3)*vdd} park4 = {(count < 4)*vdd}
.param park5 = {(count < 5)*vdd} park6 = {(count < 6)*vdd}
.include $ROOT/benches/rf_low.inc
Vdd     vdd    0      {vdd}
.include $ROOT/benches/analog_static.inc

Vhold   vrf    0      1.2

.control
set num_threads=1
let worst = 0
foreach stages 1 2 3 4 5 6
  alterparam count = $stages
  reset
  * transient, so no latch is left in a false operating point
  tran 1n 2u 0 1n
  meas tran ihold avg i(Vhold) from=1.5u to=2u
  let ileak = -ihold*1e9
  echo "ileak_count$stages = $&ileak"
  * current pushed out into the held source is as bad as current drawn
  let magnitude = abs(ileak)
  if magnitude > worst
    let worst = magnitude
  end
end
echo "ileak_na = $&worst"
.endc
.end
