* ---------------------------------------------------------------------------
* bayrex_discharge.spice  V_RF discharge switches, one per range
* ---------------------------------------------------------------------------
* Each switch is sized for a fall of about 0.7 V/us against its range's
* storage capacitor, to keep the undershoot under 0.2 V behind a comparator
* that answers within 0.3 us. The undershoot has not been measured yet,
* because no trial has reached the window.
.subckt bayrex_discharge VRF DISL DISH VSS
* low range: about 15 uA into 22 pF
XML VRF DISL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
* high range: must also outrun up to 0.3 mA of rectifier current into 1 nF
XMH VRF DISH VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
