BAYREX RF on with VDD absent, then VDD ramping
* ---------------------------------------------------------------------------
* novdd.sp  current pushed into the unpowered control rail
* ---------------------------------------------------------------------------
* Every logic output is 0 while VDD is absent.
.param rf_dbm = 0
.param range_level = 0
.include $ROOT/benches/rf_high.inc
.include $ROOT/cells/bayrex_analog.spice
Vdd     vdd    0      pwl(0 0 1u 0 1.5u {vdd} 2u {vdd})
Vref    vref   0      pwl(0 0 1u 0 1.5u {vref} 2u {vref})
Vrange  range  0      0
XANA rf vrf vdd 0 vref range 0 0 0
+ 0 0 0 0 0 logic 0 logic logic logic logic logic
+ 0 0 0 0 0 logic logic logic logic logic logic logic logic 0 0 0 cmplo cmphi bayrex_analog

* logic outputs with EN low once VDD is up: six stages, nothing parked
Vlogic  logic  0      pwl(0 0 1u 0 1.5u {vdd} 2u {vdd})

Cstore  vrf    0      1n
Rload   vrf    0      5.1k
.ic v(vrf)=1.0 v(xana.xarray.out6)=1.0 v(xana.xarray.out5)=0.833 v(xana.xarray.out4)=0.667
+ v(xana.xarray.out3)=0.5 v(xana.xarray.out2)=0.333 v(xana.xarray.out1)=0.167

.control
set num_threads=1
tran 40p 2u 0 40p
* current out of the IP into the rail is positive here
let iback = i(Vdd)
meas tran iback_dead max iback from=0.5u to=1u
meas tran vrf_dead avg v(vrf) from=0.9u to=1u
meas tran iback_ramp max iback from=1u to=2u
let worst = (iback_dead gt iback_ramp)*iback_dead + (iback_dead le iback_ramp)*iback_ramp
let ivdd_back_ua = worst*1e6
echo "ivdd_back_ua = $&ivdd_back_ua"
.endc
.end
