* ---------------------------------------------------------------------------
* bayrex_limit.spice  Shunt limiter on V_RF, self-powered
* ---------------------------------------------------------------------------
.subckt bayrex_limit VRF VSS

* detector stack
* The pfet and nfet diodes set the trip, near 1.76 V at tt.
XMPD SENSE SENSE VRF VRF sky130_fd_pr__pfet_01v8 w=0.8 l=5 ad=0.23 as=0.23 pd=2.18 ps=2.18    $ sets the trip with MND
XMND SENSE SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=5 ad=0.23 as=0.23 pd=2.18 ps=2.18    $ sets the trip with MPD

* gain stage
* A 1:1 copy of the stack current develops the shunt gate across 5 Mohm. A
* larger resistor lowers the idle current but slows the gate enough to ring.
XMPM GATE SENSE VRF VRF sky130_fd_pr__pfet_01v8 w=0.8 l=5 ad=0.23 as=0.23 pd=2.18 ps=2.18      $ copy of MPD
XR1 GATE R1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=170
XR2 R1 R2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=170
XR3 R2 R3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=170
XR4 R3 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=170

* shunt
XMSH VRF GATE VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ 0.5 mA at about 0.9 V gate
.ends
