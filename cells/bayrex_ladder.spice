* ---------------------------------------------------------------------------
* bayrex_ladder.spice  Threshold ladder on VREF, 0.6 V and 0.4 V
* ---------------------------------------------------------------------------
* Unit resistor: res_xhigh_po w=0.35 l=68, about 0.5 Mohm at tt, so the
* ladder is 6 Mohm and draws 200 nA from VREF.
.subckt bayrex_ladder VREF EN V600 V400 VSS

* upper, 3 Mohm
XR1 VREF U1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XR2 U1 U2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XR3 U2 U3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XR4 U3 U4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XR5 U4 U5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XR6 U5 V600 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68

* middle, 1 Mohm
XR7 V600 M1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XR8 M1 V400 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68

* lower, 2 Mohm
XR9 V400 L1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XR10 L1 L2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XR11 L2 L3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XR12 L3 FOOT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68

* ground switch
XMEN FOOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ a few kohm, under 0.1 % of the ladder
.ends
