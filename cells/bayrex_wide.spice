* ---------------------------------------------------------------------------
* bayrex_wide.spice  high-range slice in parallel with a stage
* ---------------------------------------------------------------------------
* Runs in the high range only and is parked in the low range, where its pump
* node swings under 0.5 V, so it needs no switch in its bootstrap. Its IN
* and OUT belong to the running narrow slice, so its n-well is switched from
* OUT to VMAX when parked, and MPK refers to the well. On OUT, the junctions
* and MPK of gates held at VMAX fed about 4 uA from VDD into the low-range
* OUT1. Its clamp
* gate peaks are held by MPK one small threshold above OUT. A replica
* reference there, as in bayrex_stage, drives the clamp backwards at the
* positive peaks of a 0 dBm swing (rectifier efficiency 26% against 33%).
.subckt bayrex_wide RF IN OUT X GR GC PK PKB VMAX VSS
+ wpass=64 wrep=3 wlift=3 lsink=2720 ccw=40 cbw=25 caw=10 cow=30

* ---------------------------------------------------------------- coupling
XCC   X      RF     sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}

* ---------------------------------------------------------------- clamp, IN to X
XMPC  X      GC     IN     WELL   sky130_fd_pr__pfet_01v8_lvt w={wpass} l=0.35
+ ad={wpass*0.29} as={wpass*0.29} pd={2*wpass+0.58} ps={2*wpass+0.58}
XCB   GC     X      sky130_fd_pr__cap_mim_m3_1 w={cbw} l={cbw}
XMPK  WELL   WELL   GC     WELL   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* the replica current lifts GC, so its peak settles on MPK within about a
* microsecond; at a seventh of it GC crept for microseconds (entry 32)
XMPL  GC     GR     OUT    WELL   sky130_fd_pr__pfet_01v8_lvt w={wlift} l=0.35
+ ad={wlift*0.29} as={wlift*0.29} pd={2*wlift+0.58} ps={2*wlift+0.58}

* ---------------------------------------------------------------- rectifier, X to OUT
XMPR  OUT    GR     X      WELL   sky130_fd_pr__pfet_01v8_lvt w={wpass} l=0.35
+ ad={wpass*0.29} as={wpass*0.29} pd={2*wpass+0.58} ps={2*wpass+0.58}
XCA   GR     OUT    sky130_fd_pr__cap_mim_m3_1 w={caw} l={caw}

* ---------------------------------------------------------------- V_AUX replica
XMRP  GR     GR     OUT    WELL   sky130_fd_pr__pfet_01v8_lvt w={wrep} l=0.35
+ ad={wrep*0.29} as={wrep*0.29} pd={2*wrep+0.58} ps={2*wrep+0.58}
XRS   GR     NS     VSS    sky130_fd_pr__res_xhigh_po w=0.35 l={lsink}
XMNS  NS     X      PK     VSS   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- park
XMUR  GR     PKB    VMAX   VMAX  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUC  GC     PKB    VMAX   VMAX  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- well switch
* The pump node's junctions couple RF into the well, which CW holds still.
XWO   WELL   PK     OUT    VMAX  sky130_fd_pr__pfet_01v8 w=20 l=0.15
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XWV   WELL   PKB    VMAX   VMAX  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCW   WELL   VSS    sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------- output hold
XCO   OUT    VSS    sky130_fd_pr__cap_mim_m3_1 w={cow} l={cow}
.ends
