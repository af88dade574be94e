BAYREX VMAX tracking with V_RF swept through VDD
* ---------------------------------------------------------------------------
* vmax_track.sp  VMAX against the higher of VDD and V_RF
* ---------------------------------------------------------------------------
* RF off. Three stages selected, so five park lines and the tap drivers load
* VMAX. V_RF is swept from 0.3 V below VDD to 0.3 V above it and back.
.param rf_dbm = -300
.param range_level = {vdd}
.param sel1 = 0 sel2 = 0 sel3 = {vdd} sel4 = 0 sel5 = 0 sel6 = 0
.param park2 = 0 park3 = 0 park4 = {vdd} park5 = {vdd} park6 = {vdd}
.include $ROOT/benches/rf_high.inc
Vdd     vdd    0      {vdd}
.include $ROOT/benches/analog_static.inc

Vsweep  vrfs   0      pwl(0 {vdd-0.3} 20u {vdd+0.3} 40u {vdd-0.3})
Rsweep  vrfs   vrf    1k

.control
set num_threads=1
tran 10n 40u 0 10n
let higher = (v(vdd) gt v(vrf))*v(vdd) + (v(vdd) le v(vrf))*v(vrf)
let sag = higher - v(xana.vmax)
let vmax_sag_mv = vecmax(sag)*1000
echo "vmax_sag_mv = $&vmax_sag_mv"
.endc
.end
