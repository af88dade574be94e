* ---------------------------------------------------------------------------
* bayrex_stage.spice  Replica-compensated rectifier slice with park
* ---------------------------------------------------------------------------
* The rectifier gate GR sits quasi-statically one replica threshold below
* OUT. The replica carries the sink current of RS, so the pass device's
* reverse current is that current times the width ratio at every corner.
* The clamp gate GC rides on X through CB, and its positive peaks are held
* at GR by MPK.
*
* Parameters (um unless noted)
*   wpass  pass device width        ccw  coupling MIM side
*   wrep   replica width            cbw  clamp-gate bootstrap MIM side
*   lsink  sink resistor length     caw  V_AUX (GR) MIM side
*   wpark  park pull-up width       cow  output hold MIM side
*   whold  pump-node hold width      
*   cbp    bottom plate and spine on RF (F)
*   cx     bootstrap bottom plate and wiring on X (F)
.subckt bayrex_stage RF IN OUT PK PKB HOLD VMAX WELL VSS
+ wpass=24 wrep=1 lsink=1360 wpark=1 whold=0.42 ccw=25 cbw=15 caw=6 cow=25 cbp=17f cx=8f

* ---------------------------------------------------------------- coupling
XCC   X      RF     sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}
CBP   RF     VSS    {cbp}
CXW   X      VSS    {cx}

* ---------------------------------------------------------------- clamp, IN to X
XMPC  X      GC     IN     WELL   sky130_fd_pr__pfet_01v8_lvt w={wpass} l=0.35
+ ad={wpass*0.29} as={wpass*0.29} pd={2*wpass+0.58} ps={2*wpass+0.58}
XCB   GC     X      sky130_fd_pr__cap_mim_m3_1 w={cbw} l={cbw}
* positive-peak steering of GC down to GR; it carries only leakage
XMPK  GR     GR     GC     WELL   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- rectifier, X to OUT
XMPR  OUT    GR     X      WELL   sky130_fd_pr__pfet_01v8_lvt w={wpass} l=0.35
+ ad={wpass*0.29} as={wpass*0.29} pd={2*wpass+0.58} ps={2*wpass+0.58}
XCA   GR     OUT    sky130_fd_pr__cap_mim_m3_1 w={caw} l={caw}

* ---------------------------------------------------------------- V_AUX reference
* Same device and length as MPR, so the compensation tracks its threshold.
* The sink ends on PK, which is at VMAX when the slice is parked.
XMRP  GR     GR     OUT    WELL   sky130_fd_pr__pfet_01v8_lvt w={wrep} l=0.35
+ ad={wrep*0.29} as={wrep*0.29} pd={2*wrep+0.58} ps={2*wrep+0.58}
XRS   GR     PK     VSS    sky130_fd_pr__res_xhigh_po w=0.35 l={lsink}

* ---------------------------------------------------------------- park
XMUR  GR     PKB    VMAX   VMAX   sky130_fd_pr__pfet_01v8_hvt w={wpark} l=0.15
+ ad={wpark*0.29} as={wpark*0.29} pd={2*wpark+0.58} ps={2*wpark+0.58}
XMUC  GC     PKB    VMAX   VMAX   sky130_fd_pr__pfet_01v8_hvt w={wpark} l=0.15
+ ad={wpark*0.29} as={wpark*0.29} pd={2*wpark+0.58} ps={2*wpark+0.58}

* pump node held at VSS while parked in the high range
XMHX  X      HOLD   VSS    VSS    sky130_fd_pr__nfet_01v8 w={whold} l=0.15
+ ad={whold*0.29} as={whold*0.29} pd={2*whold+0.58} ps={2*whold+0.58}

* ---------------------------------------------------------------- output hold
XCO   OUT    VSS    sky130_fd_pr__cap_mim_m3_1 w={cow} l={cow}
.ends
