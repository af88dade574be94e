BAYREX array leakage, RF off, V_RF held at 1.2 V
* ---------------------------------------------------------------------------
* array_leak.sp  current drawn from V_RF by the array alone
* ---------------------------------------------------------------------------
* The tap and park lines are set for each stage count in turn, as the drivers
* set them. Each count is read at its operating point: the array holds no
* latch, and a transient from zero settles on the same current.
.param count = 1
.param sel1 = {(count == 1)*vdd} sel2 = {(count == 2)*vdd} sel3 = {(count == 3)*vdd}
.param sel4 = {(count == 4)*vdd} sel5 = {(count == 5)*vdd} sel6 = {(count == 6)*vdd}
.param park2 = {(count < 2)*vdd} park3 = {(count < 3)*vdd} park4 = {(count < 4)*vdd}
.param park5 = {(count < 5)*vdd} park6 = {(count < 6)*vdd}
.param parkw1 = {(count > 3)*vdd}

* ---------------------------------------------------------------- supplies
Vmax    vmax    0      {vdd}
Vvrf    vrf     0      1.2
Vrf     rf      0      0

* ---------------------------------------------------------------- tap lines
Vtn1    tn1     0      {sel1}
Vtn2    tn2     0      {sel2}
Vtn3    tn3     0      {sel3}
Vtn4    tn4     0      {sel4}
Vtn5    tn5     0      {sel5}
Vtn6    tn6     0      {sel6}
Vtp1    tp1     0      {vdd-sel1}
Vtp2    tp2     0      {vdd-sel2}
Vtp3    tp3     0      {vdd-sel3}
Vtp4    tp4     0      {vdd-sel4}
Vtp5    tp5     0      {vdd-sel5}
Vtp6    tp6     0      {vdd-sel6}

* ---------------------------------------------------------------- park lines
Vpk2    pk2     0      {park2}
Vpk3    pk3     0      {park3}
Vpk4    pk4     0      {park4}
Vpk5    pk5     0      {park5}
Vpk6    pk6     0      {park6}
Vpkb2   pkb2    0      {vdd-park2}
Vpkb3   pkb3    0      {vdd-park3}
Vpkb4   pkb4    0      {vdd-park4}
Vpkb5   pkb5    0      {vdd-park5}
Vpkb6   pkb6    0      {vdd-park6}
Vpw1    pw1     0      {parkw1}
Vpwb1   pwb1    0      {vdd-parkw1}
* the array has no wide slices on stages 2 and 3, so these lines carry nothing
Vpw2    pw2     0      0
Vpw3    pw3     0      0
Vpwb2   pwb2    0      0
Vpwb3   pwb3    0      0

* ---------------------------------------------------------------- array
XARRAY rf vrf vmax 0 tn1 tn2 tn3 tn4 tn5 tn6 tp1 tp2 tp3 tp4 tp5 tp6
+ pk2 pk3 pk4 pk5 pk6 pkb2 pkb3 pkb4 pkb5 pkb6 pw1 pw2 pw3 pwb1 pwb2 pwb3
+ bayrex_array

.control
set num_threads=1
set numdgt=10
let worst = 0
foreach stages 1 2 3 4 5 6
  alterparam count = $stages
  reset
  op
  * drawn from V_RF is positive
  let ileak = -i(Vvrf)*1e9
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
