BAYREX limiter peak, high range, 0 dBm, EN low, no load
* ---------------------------------------------------------------------------
* vmax.sp  peak V_RF with only C_store on it
* ---------------------------------------------------------------------------
.param rf_dbm = 0
.param range_level = {vdd}
.param sel1 = 0 sel2 = 0 sel3 = {vdd} sel4 = 0 sel5 = 0 sel6 = 0
.param park2 = 0 park3 = 0 park4 = {vdd} park5 = {vdd} park6 = {vdd}
.include $ROOT/benches/rf_high.inc
Vdd     vdd    0      {vdd}
.include $ROOT/benches/analog_static.inc

Cstore  vrf    0      1n
* started below the clamp; at every corner V_RF still rises at 3 us, so
* vrf_peak_v is its end value, not the peak
.ic v(vrf)=1.5 v(xana.xarray.out1)=0.5 v(xana.xarray.out2)=1.0 v(xana.xarray.out3)=1.5

.control
set num_threads=1
* 60 ps moved the peak by 1.2 mV against 40 ps at tt, in 0.71 of the time
tran 60p 3u 0 60p
meas tran vrf_peak_v max v(vrf)
meas tran vrf_end_v avg v(vrf) from=2.8u to=3u
meas tran vrf_low_v min v(vrf) from=2u to=3u
let ripple_mv = (vrf_peak_v - vrf_low_v)*1000
echo "ripple_mv = $&ripple_mv"
.endc
.end
