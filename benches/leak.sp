BAYREX leakage, RF off, V_RF held at 1.2 V
* ---------------------------------------------------------------------------
* leak.sp  current drawn from V_RF by each block at each stage count
* ---------------------------------------------------------------------------
* The blocks of bayrex_analog are wired here as there, except that every
* block's VRF pin has its own 1.2 V source, so the sum of those sources is
* the current of the IP's VRF pin.
.param count = 1
.param rf_dbm = -300
.param range_level = {(count <= 3)*vdd}
.param sel1 = {(count == 1)*vdd} sel2 = {(count == 2)*vdd} sel3 = {(count == 3)*vdd}
.param sel4 = {(count == 4)*vdd} sel5 = {(count == 5)*vdd} sel6 = {(count == 6)*vdd}
.param park2 = {(count < 2)*vdd} park3 = {(count < 3)*vdd} park4 = {(count < 4)*vdd}
.param park5 = {(count < 5)*vdd} park6 = {(count < 6)*vdd}
* wide slices run in the high range up to the count
.param parkw1 = {(count > 3)*vdd} parkw2 = {((count > 3) + (count < 2))*vdd} parkw3 = {((count > 3) + (count < 3))*vdd}
.include $ROOT/benches/rf_low.inc

* ---------------------------------------------------------------- supplies and logic, EN low
Vdd     vdd     0      {vdd}
Vref    vref    0      {vref}
Vrange  range   0      {range_level}
Vena    ena     0      0
Vdisli  disli   0      0
Vdishi  dishi   0      0
Vs1     sel1    0      {sel1}
Vs2     sel2    0      {sel2}
Vs3     sel3    0      {sel3}
Vs4     sel4    0      {sel4}
Vs5     sel5    0      {sel5}
Vs6     sel6    0      {sel6}
Vsb1    selb1   0      {vdd-sel1}
Vsb2    selb2   0      {vdd-sel2}
Vsb3    selb3   0      {vdd-sel3}
Vsb4    selb4   0      {vdd-sel4}
Vsb5    selb5   0      {vdd-sel5}
Vsb6    selb6   0      {vdd-sel6}
Vp2     park2   0      {park2}
Vp3     park3   0      {park3}
Vp4     park4   0      {park4}
Vp5     park5   0      {park5}
Vp6     park6   0      {park6}
Vpb2    parkb2  0      {vdd-park2}
Vpb3    parkb3  0      {vdd-park3}
Vpb4    parkb4  0      {vdd-park4}
Vpb5    parkb5  0      {vdd-park5}
Vpb6    parkb6  0      {vdd-park6}
Vw1     parkw1  0      {parkw1}
Vw2     parkw2  0      {parkw2}
Vw3     parkw3  0      {parkw3}
Vwb1    parkwb1 0      {vdd-parkw1}
Vwb2    parkwb2 0      {vdd-parkw2}
Vwb3    parkwb3 0      {vdd-parkw3}

* ---------------------------------------------------------------- V_RF, one source a block
Varray  vrf_array  0   1.2
Vsel    vrf_sel    0   1.2
Vlimit  vrf_limit  0   1.2
Vdis    vrf_dis    0   1.2
Vdiv    vrf_div    0   1.2
* the drivers have no VRF pin, so their VMAX current is read instead
Vdrv    vmax    vmax_drv  0

* ---------------------------------------------------------------- rectifier core
XARRAY rf vrf_array vmax 0 tn1 tn2 tn3 tn4 tn5 tn6 tp1 tp2 tp3 tp4 tp5 tp6
+ pk2 pk3 pk4 pk5 pk6 pkb2 pkb3 pkb4 pkb5 pkb6 pw1 pw2 pw3 pwb1 pwb2 pwb3
+ bayrex_array
XVMAX  vdd vrf_sel vmax 0 bayrex_vmax
XLIMIT vrf_limit 0 bayrex_limit
XDIS   vrf_dis disl dish 0 bayrex_discharge

* ---------------------------------------------------------------- drivers
XDRV sel1 sel2 sel3 sel4 sel5 sel6 selb1 selb2 selb3 selb4 selb5 selb6
+ park2 park3 park4 park5 park6 parkb2 parkb3 parkb4 parkb5 parkb6
+ disli dishi disl dish
+ tn1 tn2 tn3 tn4 tn5 tn6 tp1 tp2 tp3 tp4 tp5 tp6
+ pk2 pk3 pk4 pk5 pk6 pkb2 pkb3 pkb4 pkb5 pkb6
+ vdd vmax_drv 0
+ parkw1 parkw2 parkw3 parkwb1 parkwb2 parkwb3 pw1 pw2 pw3 pwb1 pwb2 pwb3 bayrex_driver

* ---------------------------------------------------------------- search front end
XBIAS  ena pbias vdd 0 bayrex_bias
XLAD   vref ena v600 v400 0 bayrex_ladder
XDIV   vrf_div ena range tap 0 bayrex_divider
XCMPLO tap v400 cmplo ena pbias vdd 0 bayrex_comp
XCMPHI tap v600 cmphi ena pbias vdd 0 bayrex_comp

.control
set num_threads=1
set numdgt=10
let worst = 0
foreach stages 1 2 3 4 5 6
  alterparam count = $stages
  reset
  * transient, so no latch is left in a false operating point
  save i(Varray) i(Vsel) i(Vlimit) i(Vdis) i(Vdiv) i(Vdrv)
  tran 1n 2u 0 1n
  let total = i(Varray) + i(Vsel) + i(Vlimit) + i(Vdis) + i(Vdiv)
  meas tran total1 avg total from=0.5u to=1u
  meas tran total2 avg total from=1u to=1.5u
  meas tran total3 avg total from=1.5u to=2u
  print total1 total2 total3 > leak_count{$stages}.txt

  * drawn from V_RF is positive
  meas tran iarray avg i(Varray) from=1.5u to=2u
  meas tran isel avg i(Vsel) from=1.5u to=2u
  meas tran ilimit avg i(Vlimit) from=1.5u to=2u
  meas tran idis avg i(Vdis) from=1.5u to=2u
  meas tran idiv avg i(Vdiv) from=1.5u to=2u
  meas tran idrv avg i(Vdrv) from=1.5u to=2u
  let array_na = -iarray*1e9
  let vmax_na = -isel*1e9
  let limit_na = -ilimit*1e9
  let discharge_na = -idis*1e9
  let divider_na = -idiv*1e9
  let drivers_vmax_na = idrv*1e9
  let ileak = -total3*1e9
  echo "ileak_count$stages = $&ileak"
  echo "array_count$stages = $&array_na"
  echo "vmax_count$stages = $&vmax_na"
  echo "limit_count$stages = $&limit_na"
  echo "discharge_count$stages = $&discharge_na"
  echo "divider_count$stages = $&divider_na"
  echo "drivers_vmax_count$stages = $&drivers_vmax_na"

  * current pushed out into the held source is as bad as current drawn
  let magnitude = abs(ileak)
  if magnitude > worst
    let worst = magnitude
  end
end
echo "ileak_na = $&worst"
.endc
.end
