* ---------------------------------------------------------------------------
* sense.inc  low range, six stages, V_RF held at 1.0 V
* ---------------------------------------------------------------------------
* The deck sets rf_dbm.
.include $ROOT/benches/rf_low.inc
.include $ROOT/cells/bayrex_analog.spice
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
* stage nodes as an 8 us run at tt of an earlier state of the stage left
* them, so the run starts nearer its settled state
.ic v(xana.xarray.out1)=0.724 v(xana.xarray.out2)=0.78 v(xana.xarray.out3)=0.853 v(xana.xarray.out4)=0.9 v(xana.xarray.out5)=0.955
+ v(xana.xarray.gr1)=0.493 v(xana.xarray.gh1)=0.536 v(xana.xarray.gc1)=0.491
+ v(xana.xarray.gr2)=0.544 v(xana.xarray.gh2)=0.588 v(xana.xarray.gc2)=0.533
+ v(xana.xarray.gr3)=0.611 v(xana.xarray.gh3)=0.655 v(xana.xarray.gc3)=0.591
+ v(xana.xarray.gr4)=0.654 v(xana.xarray.gh4)=0.699 v(xana.xarray.gc4)=0.624
+ v(xana.xarray.gr5)=0.705 v(xana.xarray.gh5)=0.751 v(xana.xarray.gc5)=0.676
+ v(xana.xarray.gr6)=0.767 v(xana.xarray.gh6)=0.813 v(xana.xarray.gc6)=0.732

.control
set num_threads=1
set numdgt=10
save i(Vhold)
tran 40p 5.1u 0 40p

* three equal windows of 1350 RF cycles after 0.6 us
* The slowest stage nodes settle with time constants near 6 us at ss_cold,
* and shorter windows decay too slowly between them to extrapolate. The
* settled current is extrapolated from the three by the post script.
meas tran window1 avg i(Vhold) from=0.6u to=2.1u
meas tran window2 avg i(Vhold) from=2.1u to=3.6u
meas tran window3 avg i(Vhold) from=3.6u to=5.1u
print window1 window2 window3 > sense_windows.txt
let first_na = window1*1e9
let second_na = window2*1e9
echo "iout_window1_na = $&first_na"
echo "iout_window2_na = $&second_na"
.endc
