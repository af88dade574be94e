* ---------------------------------------------------------------------------
* bayrex_divider.spice  Compensated V_RF divider, k = 0.9 or 0.8
* ---------------------------------------------------------------------------
* Unit resistor: res_xhigh_po w=0.35 l=68, about 0.5 Mohm at tt. The string
* is 10 Mohm in the low range and 5 Mohm in the high range, where the lower
* section is shorted, so it draws 100 nA or 200 nA from a 1 V V_RF.
.subckt bayrex_divider VRF EN RANGE TAP VSS

* upper, 1 Mohm
XRT1 VRF T1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRT2 T1 TAP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68

* middle, 4 Mohm
XRM1 TAP M1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRM2 M1 M2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRM3 M2 M3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRM4 M3 M4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRM5 M4 M5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRM6 M5 M6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRM7 M6 M7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRM8 M7 SPLIT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68

* lower, 5 Mohm
XRB1 SPLIT B1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRB2 B1 B2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRB3 B2 B3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRB4 B3 B4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRB5 B4 B5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRB6 B5 B6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRB7 B6 B7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRB8 B7 B8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRB9 B8 B9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
XRB10 B9 FOOT VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68

* compensation
* The lower capacitors are trimmed below the plain 1/R ratio to absorb the
* comparator inputs and resistor parasitics on TAP (about 23 fF), which keeps
* a 0.5 V/us ramp within 0.25 % in both ranges.
XCTOP TAP VRF sky130_fd_pr__cap_mim_m3_1 w=17 l=17               $ 0.58 pF, bottom plate on V_RF
XCMID TAP SPLIT sky130_fd_pr__cap_mim_m3_1 w=7.56 l=7.56         $ 0.12 pF
XCBOT SPLIT FOOT sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24         $ 39 fF

* switches
* Both switches sit at the foot of the string, where the voltage is low.
XMEN FOOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ a few kohm against 5 Mohm
XMRANGE SPLIT RANGE FOOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ a few kohm against 4 Mohm
.ends
