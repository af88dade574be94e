BAYREX VMAX selector alone: tracking under load, reverse currents, own current
* ---------------------------------------------------------------------------
* vmax_select.sp  VMAX selector with a leakage load
* ---------------------------------------------------------------------------
* The load is an off pfet sized to leak about 50 nA from VMAX at ff_hot, the
* leakage expected from the drivers and park pull-ups of the full array.

* ---------------------------------------------------------------- tracking
Vdd     vdd    0      {vdd}
Vsweep  vrfs   0      pwl(0 {vdd-0.3} 20u {vdd+0.3} 40u {vdd-0.3})
Rsweep  vrfs   vrf    1k
Xsel    vdd    vrf    vmax   0      bayrex_vmax
Xload   loadd  vmax   vmax   vmax   sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=5.98 ps=5.98
Vload   loadd  0      0

* ---------------------------------------------------------------- VRF held below VDD
Vdd10   vdd10  0      {vdd}
Vrf10   vrf10  0      1.0
Xsel10  vdd10  vrf10  vmax10 0      bayrex_vmax
Xload10 0      vmax10 vmax10 vmax10 sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=5.98 ps=5.98
Vdd12   vdd12  0      {vdd}
Vrf12   vrf12  0      1.2
Xsel12  vdd12  vrf12  vmax12 0      bayrex_vmax
Xload12 0      vmax12 vmax12 vmax12 sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=5.98 ps=5.98

* ---------------------------------------------------------------- selector current, no load
Vddown  vddown 0      {vdd}
Vrfown  vrfown 0      1.0
Xselown vddown vrfown vmaxown 0     bayrex_vmax

* ---------------------------------------------------------------- VDD absent
Vdd0    vdd0   0      0
Vrf0    vrf0   0      1.5
Xsel0   vdd0   vrf0   vmax0  0      bayrex_vmax
Xload0  0      vmax0  vmax0  vmax0  sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.64 as=0.64 pd=5.98 ps=5.98

.control
set num_threads=1
tran 10n 40u 0 10n

* tracking
let higher = (v(vdd) gt v(vrf))*v(vdd) + (v(vdd) le v(vrf))*v(vrf)
let sag = higher - v(vmax)
let vmax_sag_mv = vecmax(sag)*1000
meas tran iload avg i(Vload) from=0 to=40u

* held supplies: a source's current is positive into its + node, so +i(Vrf10)
* is the current that the selector pushes into VRF
meas tran i10 avg i(Vrf10) from=30u to=40u
meas tran i12 avg i(Vrf12) from=30u to=40u
meas tran iown avg i(Vddown) from=30u to=40u
meas tran iback avg i(Vdd0) from=30u to=40u
meas tran idead avg i(Vrf0) from=30u to=40u

let iload_na = iload*1e9
let ivrf10_na = i10*1e9
let ivrf12_na = i12*1e9
let iself_na = -iown*1e9
let iback_na = iback*1e9
let idead_na = -idead*1e9
echo "vmax_sag_mv = $&vmax_sag_mv"
echo "iload_na = $&iload_na"
echo "ivrf10_na = $&ivrf10_na"
echo "ivrf12_na = $&ivrf12_na"
echo "iself_na = $&iself_na"
echo "iback_na = $&iback_na"
echo "idead_na = $&idead_na"
.endc
.end
