* ---------------------------------------------------------------------------
* bayrex_limit.spice  Shunt limiter on V_RF, self-powered
* ---------------------------------------------------------------------------
.subckt bayrex_limit VRF VSS

* ---------------------------------------------------------------- clamp detector
* The pfet and nfet diodes set the trip, near 1.76 V at tt. A 1:1 copy of the
* stack current develops the shunt gate across 5 Mohm. A larger resistor
* lowers the current at the trip but slows the gate enough to ring.
XMPD  SENSE  SENSE  VRF    VRF   sky130_fd_pr__pfet_01v8 w=0.8 l=5 ad=0.23 as=0.23 pd=2.18 ps=2.18      $ sets the trip with MND
XMND  SENSE  SENSE  FOOT   VSS   sky130_fd_pr__nfet_01v8 w=0.8 l=5 ad=0.23 as=0.23 pd=2.18 ps=2.18      $ sets the trip with MPD
XMPM  GATE   SENSE  VRF    VRF   sky130_fd_pr__pfet_01v8 w=0.8 l=5 ad=0.23 as=0.23 pd=2.18 ps=2.18      $ copy of MPD
XR    GATE   VSS    VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=680                                     $ 5 Mohm

* ---------------------------------------------------------------- detector enable
* Left on, the clamp detector draws about 200 nA at 1.5 V at ff_hot, so MEN
* switches its stack off below the clamp. The enable detector is a longer
* copy of the same stack at a few nA, so its trip follows the clamp over the
* corners, 0.08 V to 0.16 V lower. CE kicks MEN on when V_RF rises fast,
* because the enable detector alone answers a current step about 0.5 us late.
XMEN  FOOT   EN     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPE1 EA     ESENSE VRF    VRF   sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ trip with MNE1, MNE2
XMPE2 ESENSE ESENSE EA     VRF   sky130_fd_pr__pfet_01v8 w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNE1 ESENSE ESENSE EB     VSS   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNE2 EB     ESENSE VSS    VSS   sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC1 EC     ESENSE VRF    VRF   sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ half copy
XMPC2 EN     ESENSE EC     VRF   sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRE   EN     VSS    VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=5600                                    $ 41 Mohm
XCE   EN     VRF    sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                $ 0.2 pF, bottom plate on V_RF

* ---------------------------------------------------------------- shunt
XMSH  VRF    GATE   VSS    VSS   sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58     $ 0.5 mA at about 0.9 V gate
.ends
