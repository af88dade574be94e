* ---------------------------------------------------------------------------
* sense.inc  low range, six stages, V_RF held at 1.0 V
* ---------------------------------------------------------------------------
* The deck sets rf_dbm. Prints iout_na, the mean current into V_RF over the
* last 200 RF cycles.
.param range_level = 0
.param sel1 = 0 sel2 = 0 sel3 = 0 sel4 = 0 sel5 = 0 sel6 = {vdd}
.param park2 = 0 park3 = 0 park4 = 0 park5 = 0 park6 = 0
.include $ROOT/benches/rf_low.inc
Vdd     vdd    0      {vdd}
.include $ROOT/benches/analog_static.inc

* V_RF held by a source; its current is the delivered current
Vhold   vrf    0      1.0
.ic v(xana.xarray.out1)=0.1667 v(xana.xarray.out2)=0.3333 v(xana.xarray.out3)=0.5
+ v(xana.xarray.out4)=0.6667 v(xana.xarray.out5)=0.8333 v(xana.xarray.out6)=1.0

.control
set num_threads=1
tran 20p 500n 0 20p
meas tran ihold avg i(Vhold) from=277.8n to=500n
let iout_na = -ihold*1e9
echo "iout_na = $&iout_na"
.endc
