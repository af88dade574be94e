* ---------------------------------------------------------------------------
* bayrex_vmax.spice  VMAX, the higher of VDD and VRF
* ---------------------------------------------------------------------------
* Each supply reaches VMAX through a standard-threshold switch whose gate is
* driven by its own comparator of VDD and VRF, so the switch that is off sits
* at Vgs = 0 and leaks almost nothing, while the one that is on has its full
* supply as gate drive. The offsets are skewed on purpose: the VRF switch
* stays on until VDD is about 70 mV above VRF, and the VDD switch turns on
* only once VDD is above VRF, so VMAX never floats near VDD = VRF and no
* current is pushed back into an unpowered or lower VDD.
.subckt bayrex_vmax VDD VRF VMAX VSS

* ---------------------------------------------------------------- bias
* The 3.3 V native device has a negative threshold, so with its source
* resistor it sets a current near |Vth|/R that moves only about 2x over the
* corners. One resistor instance of about 80 Mohm.
XPG   BIAS   BIAS   VMAX   VMAX  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB   BIAS   VSS    NS     VSS   sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB   NS     VSS    VSS    sky130_fd_pr__res_xhigh_po w=0.35 l=11200

* ---------------------------------------------------------------- VRF switch comparator
* GB falls when VRF is within the offset of VDD (VRF side 8x wider)
XPBD  GB     BIAS   VDD    VMAX  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPBR  DB     BIAS   VRF    VMAX  sky130_fd_pr__pfet_01v8 w=3.36 l=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
XNBD  DB     DB     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNBM  GB     DB     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- VDD switch comparator
* GA falls only when VDD is above VRF (VRF side 2x wider)
XPAR  GA     BIAS   VRF    VMAX  sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPAD  DA     BIAS   VDD    VMAX  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNAD  DA     DA     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNAM  GA     DA     VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---------------------------------------------------------------- switches
XSA   VMAX   GA     VDD    VMAX  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB   VMAX   GB     VRF    VMAX  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- reservoir
* level-shifter edges
XCV   VMAX   VSS    sky130_fd_pr__cap_mim_m3_1 w=40 l=40
CW    VMAX   VSS    20f
.ends
