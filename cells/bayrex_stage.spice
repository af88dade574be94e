* ---------------------------------------------------------------------------
* bayrex_stage.spice  threshold-compensated rectifier stage with park switches
* ---------------------------------------------------------------------------
* Pump node X carries p+ diffusion and gates only, so a parked stage can float
* below ground or above VMAX without a junction turning on into the substrate.
* Pass-device n-wells sit on OUT, which the park pull-ups take to VMAX
* when the stage is parked; the pull-ups have their own well on VMAX. Stage sizes come in as parameters because
* stages 1 to 3 carry the high-range current and stages 4 to 6 only a few uA.
*
* Parameters (um unless noted)
*   wpass   pass device width          ccw    coupling MIM side
*   wsteer  steering device width      cgw    clamp-gate bootstrap MIM side
*   cauxw   V_AUX MIM side             coutw  stage output MIM side
*   wpark   park pull-up width, wide enough to hold GC and V_AUX against the
*           coupling of X through CGC and the pass-device overlap
*   cbp     estimated bottom-plate and wiring load on RF (F)
*   cx      estimated wiring load on X (F)
.subckt bayrex_stage RF IN OUT PARK PARKB VMAX VSS
+ wpass=16 wsteer=0.42 wpark=1 ccw=20 cgw=6 cauxw=5 coutw=30 cbp=30f cx=5f

* ---------------------------------------------------------------- coupling
* bottom plate on RF, where the match absorbs it
XCC     X      RF     sky130_fd_pr__cap_mim_m3_1 w={ccw} l={ccw}
CBP     RF     VSS    {cbp}
CXW     X      VSS    {cx}

* ---------------------------------------------------------------- clamp, IN to X
* Gate follows X through CGC so the clamp is a diode at any level of X. MPB
* restores the DC of GC at the peaks of X and opens when the stage is parked.
XMPC    X      GC     IN     OUT    sky130_fd_pr__pfet_01v8_lvt w={wpass} l=0.35
+ ad={wpass*0.29} as={wpass*0.29} pd={2*wpass+0.58} ps={2*wpass+0.58}
XCGC    GC     X      sky130_fd_pr__cap_mim_m3_1 w={cgw} l={cgw}
XMPB    GC     PARK   X      OUT    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPKC   GC     PARKB  VMAX   VMAX   sky130_fd_pr__pfet_01v8_hvt w={wpark} l=0.15
+ ad={wpark*0.29} as={wpark*0.29} pd={2*wpark+0.58} ps={2*wpark+0.58}

* ---------------------------------------------------------------- rectifier, X to OUT
XMPR    OUT    G      X      OUT    sky130_fd_pr__pfet_01v8_lvt w={wpass} l=0.35
+ ad={wpass*0.29} as={wpass*0.29} pd={2*wpass+0.58} ps={2*wpass+0.58}

* ---------------------------------------------------------------- gate steering
* positive phase: X high, MNS takes the gate down to V_AUX (threshold cancelled)
* negative phase: X low, MPS takes the gate up to OUT (reverse current blocked)
* V_AUX rests one nfet threshold above IN on MND. Taking the gate all the way
* to IN left MPR driven hard while X fell back through OUT, and the reverse
* current emptied the stage.
XMNS    G      X      NE     VSS    sky130_fd_pr__nfet_01v8_lvt w={wsteer} l=0.15
+ ad={wsteer*0.29} as={wsteer*0.29} pd={2*wsteer+0.58} ps={2*wsteer+0.58}
XMNE    NE     PARKB  AUX    VSS    sky130_fd_pr__nfet_01v8 w={wsteer} l=0.15
+ ad={wsteer*0.29} as={wsteer*0.29} pd={2*wsteer+0.58} ps={2*wsteer+0.58}
XMND    AUX    AUX    IN     VSS    sky130_fd_pr__nfet_01v8_lvt w={wsteer} l=0.15
+ ad={wsteer*0.29} as={wsteer*0.29} pd={2*wsteer+0.58} ps={2*wsteer+0.58}
XCAUX   AUX    IN     sky130_fd_pr__cap_mim_m3_1 w={cauxw} l={cauxw}
XMPS    G      X      OUT    OUT    sky130_fd_pr__pfet_01v8_lvt w={wsteer} l=0.35
+ ad={wsteer*0.29} as={wsteer*0.29} pd={2*wsteer+0.58} ps={2*wsteer+0.58}
XMPKR   G      PARKB  VMAX   VMAX   sky130_fd_pr__pfet_01v8_hvt w={wpark} l=0.15
+ ad={wpark*0.29} as={wpark*0.29} pd={2*wpark+0.58} ps={2*wpark+0.58}

* ---------------------------------------------------------------- output hold
XCOUT   OUT    VSS    sky130_fd_pr__cap_mim_m3_1 w={coutw} l={coutw}
.ends
