* ---------------------------------------------------------------------------
* bayrex_vmax.spice  VMAX, the higher of VDD and VRF
* ---------------------------------------------------------------------------
* VMAX carries no static load (the limiter runs from VRF and the drivers are
* CMOS), so with VDD and VRF equal only leakage must be carried by the two
* selectors at Vsg = 0. In CI this held VMAX within 7 mV at tt and 4 mV at ff_hot,
* but not at ss_cold (161 mV, vmax_track bench).
.subckt bayrex_vmax VDD VRF VMAX VSS
* low threshold, so that leakage alone holds VMAX up while VDD and V_RF are
* within a threshold of each other
XMA  VMAX VRF VDD  VMAX sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB  VMAX VDD VRF  VMAX sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reservoir for level-shifter edges
XCV  VMAX VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
CW   VMAX VSS 20f
.ends
