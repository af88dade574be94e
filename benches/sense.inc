* ---------------------------------------------------------------------------
* sense.inc  low range, six stages, V_RF held at 1.0 V
* ---------------------------------------------------------------------------
* The deck sets rf_dbm.
.include $ROOT/benches/rf_low.inc
Vdd     vdd    0      {vdd}
Vref    vref   0      {vref}

* ---------------------------------------------------------------- analog block, EN low
* Low range, code six, nothing parked, search blocks off, all as the logic
* leaves them with EN low. The logic levels are taken from the vdd and ground nets.
XANA rf vrf vdd 0 vref 0 0 0 0
+ 0 0 0 0 0 vdd  vdd vdd vdd vdd vdd 0
+ 0 0 0 0 0  vdd vdd vdd vdd vdd
+ vdd vdd vdd 0 0 0
+ cmplo cmphi
+ bayrex_analog

* ---------------------------------------------------------------- held storage node
* +i(Vhold) is the current delivered into V_RF
Vhold   vrf    0      1.0
.ic v(xana.xarray.out1)=0.1667 v(xana.xarray.out2)=0.3333 v(xana.xarray.out3)=0.5
+ v(xana.xarray.out4)=0.6667 v(xana.xarray.out5)=0.8333

.control
set num_threads=1
set numdgt=10
save i(Vhold)
tran 40p 2.4u 0 40p

* three equal windows of 540 RF cycles after 0.6 us
* The stage outputs settle with time constants of 2 to 4 us, so the settled
* current is extrapolated from the three by the post script.
meas tran window1 avg i(Vhold) from=0.6u to=1.2u
meas tran window2 avg i(Vhold) from=1.2u to=1.8u
meas tran window3 avg i(Vhold) from=1.8u to=2.4u
print window1 window2 window3 > sense_windows.txt
let first_na = window1*1e9
let second_na = window2*1e9
echo "iout_window1_na = $&first_na"
echo "iout_window2_na = $&second_na"
.endc
