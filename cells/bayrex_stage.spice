* ---------------------------------------------------------------------------
* bayrex_stage.spice  replica-compensated rectifier stage
* ---------------------------------------------------------------------------
* V_AUX (GR) is held on a cap_mim_m3_1 to OUT. In the negative phase the
* replica pfet MRP restores it to one threshold below OUT, and in the
* positive phase the nfet MNS, gated by the pump node, draws the replica's
* current through RS. The pass device's reverse current is then that current
* times the width ratio at every corner, where a fixed offset would leak at
* ff_hot and starve at ss_cold.
*
* The clamp gate GC rides on X through CB, and its positive peaks are held
* by MPK at a second, four-times-wider replica (GH) below OUT and lifted by
* MPL, so the clamp gets less compensation than the rectifier. The series
* switch in bayrex_park opens CB when the stage is parked, because a parked
* pump node swings 2.5 V at 0 dBm and a held GC would otherwise dissipate
* its coupling current.
*
* The park devices are in bayrex_park, which the array adds to stages 2 to
* 6. Stage 1 is never parked, so it ties B to X and SINK to VSS and carries
* no device that it does not use.
.subckt bayrex_stage RF IN OUT X B GR GC GH SINK VSS
+ wpass=24 wrep=1 wgh=4 wlift=0.42 lsink=2720 ccw=25 cbw=15 caw=6 cow=25

* ---------------------------------------------------------------- coupling
XCC   X      RF     sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}

* ---------------------------------------------------------------- clamp, IN to X
XMPC  X      GC     IN     OUT   sky130_fd_pr__pfet_01v8_lvt w={wpass} l=0.35
+ ad={wpass*0.29} as={wpass*0.29} pd={2*wpass+0.58} ps={2*wpass+0.58}
XCB   GC     B      sky130_fd_pr__cap_mim_m3_1 w={cbw} l={cbw}
XMPK  GH     GH     GC     OUT   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* MPL mirrors a tenth of the GH current into GC, so GC's peak settles on
* MPK at a set current. With a hundredth, or none, GC crept down on MPK for
* tens of microseconds. A mirror as wide as the replica settles GC within a
* microsecond at 0 dBm, but lifts it so far that at -17 dBm, ss_cold, six
* stages deliver -18 nA into 1.0 V (design failures, entry 32); the wide
* slice, which runs in the high range only, has the strong mirror.
XMPL  GC     GH     OUT    OUT   sky130_fd_pr__pfet_01v8_lvt w={wlift} l=0.35
+ ad={wlift*0.29} as={wlift*0.29} pd={2*wlift+0.58} ps={2*wlift+0.58}

* ---------------------------------------------------------------- rectifier, X to OUT
XMPR  OUT    GR     X      OUT   sky130_fd_pr__pfet_01v8_lvt w={wpass} l=0.35
+ ad={wpass*0.29} as={wpass*0.29} pd={2*wpass+0.58} ps={2*wpass+0.58}
XCA   GR     OUT    sky130_fd_pr__cap_mim_m3_1 w={caw} l={caw}

* ---------------------------------------------------------------- V_AUX replicas
* same device and length as the pass devices, so the offsets track them
XMRP  GR     GR     OUT    OUT   sky130_fd_pr__pfet_01v8_lvt w={wrep} l=0.35
+ ad={wrep*0.29} as={wrep*0.29} pd={2*wrep+0.58} ps={2*wrep+0.58}
XRS   GR     NS     VSS    sky130_fd_pr__res_xhigh_po w=0.35 l={lsink}
XMNS  NS     X      SINK   VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGH  GH     GH     OUT    OUT   sky130_fd_pr__pfet_01v8_lvt w={wgh} l=0.35
+ ad={wgh*0.29} as={wgh*0.29} pd={2*wgh+0.58} ps={2*wgh+0.58}
XRH   GH     NH     VSS    sky130_fd_pr__res_xhigh_po w=0.35 l={lsink}
XMNH  NH     X      SINK   VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCH   GH     OUT    sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ---------------------------------------------------------------- output hold
XCO   OUT    VSS    sky130_fd_pr__cap_mim_m3_1 w={cow} l={cow}
.ends
