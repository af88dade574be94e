* ---------------------------------------------------------------------------
* bayrex_array.spice  Six rectifier stages, wide slices and tap gates
* ---------------------------------------------------------------------------
* TN/TP close tap k (VMAX domain, complementary). PK/PKB park stage k, and
* PW/PWB park the wide slice of stage k. The narrow slice of stage 1 is
* never parked.
.subckt bayrex_array RF VRF VMAX VSS
+ TN1 TN2 TN3 TN4 TN5 TN6 TP1 TP2 TP3 TP4 TP5 TP6
+ PK2 PK3 PK4 PK5 PK6 PKB2 PKB3 PKB4 PKB5 PKB6 PW1 PW2 PW3 PWB1 PWB2 PWB3

* ---------------------------------------------------------------- stage 1, narrow slice
* 24 um keeps the low-range C_in small; 1.25 pF coupling is about ten
* times the pump-node device capacitance
XN1  RF  VSS   OUT1 VSS  VMAX VSS  VMAX OUT1 VSS bayrex_stage wpass=24 wrep=1 ccw=25 cbw=15 cow=25 cbp=17f cx=8f

* ---------------------------------------------------------------- stage 1, wide slice
* 64 um for 0.22 mA at 0 dBm. Parked, its well goes to VMAX with its
* gates, because its IN and OUT belong to the running narrow slice. Its
* pump node floats in the low range, where it swings under 1 V.
XW1  RF  VSS   OUT1 PW1  PWB1 VSS  VMAX WW1  VSS bayrex_stage wpass=64 wrep=3 wpark=2 ccw=40 cbw=25 caw=10 cow=30 cbp=34f cx=17f
XWO1 WW1 PW1   OUT1 VMAX sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* the pump node's junctions couple RF into the well, which CW1 holds still
XCW1 WW1 VSS   sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XWV1 WW1 PWB1  VMAX VMAX sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- stages 2 to 6
* A few uA each in the low range. Their coupling capacitors are kept small
* because a parked stage's pump node is held at VSS in the high range,
* where that capacitance loads RF. The wide slices of stages 2 and 3 are
* not fitted for the same reason, so PW2, PW3 and their complements have
* no load here.
XN2  RF  OUT1  OUT2 PK2  PKB2 PK2  VMAX OUT2 VSS bayrex_stage whold=30 wpass=16 wrep=1 ccw=12 cbw=10 cow=20 cbp=9f cx=5f
XN3  RF  OUT2  OUT3 PK3  PKB3 PK3  VMAX OUT3 VSS bayrex_stage whold=30 wpass=16 wrep=1 ccw=12 cbw=10 cow=20 cbp=9f cx=5f
XN4  RF  OUT3  OUT4 PK4  PKB4 PWB1 VMAX OUT4 VSS bayrex_stage whold=20 wpass=12 wrep=1 ccw=10 cbw=8 cow=20 cbp=7f cx=4f
XN5  RF  OUT4  OUT5 PK5  PKB5 PWB1 VMAX OUT5 VSS bayrex_stage whold=20 wpass=12 wrep=1 ccw=10 cbw=8 cow=20 cbp=7f cx=4f
XN6  RF  OUT5  OUT6 PK6  PKB6 PWB1 VMAX OUT6 VSS bayrex_stage whold=20 wpass=12 wrep=1 ccw=10 cbw=8 cow=20 cbp=7f cx=4f

* ---------------------------------------------------------------- parked stages
* A parked stage's OUT is held at VMAX. In the high range its pump node is
* also held at VSS, because at 0 dBm a floating pump node swings 2.8 V and
* rectifies through its junctions into VMAX. Stages 4 to 6 are parked in
* every high-range count, so PWB1 (high range) drives their holds.
XHO2 OUT2 PKB2 VMAX VMAX sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHO3 OUT3 PKB3 VMAX VMAX sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHO4 OUT4 PKB4 VMAX VMAX sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHO5 OUT5 PKB5 VMAX VMAX sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHO6 OUT6 PKB6 VMAX VMAX sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---------------------------------------------------------------- tap gates
* T1 to T3: the pfet carries 0.3 mA with a 2% drop; the nfet only helps
* at low V_RF, so it is short of width and long to keep its off-state
* leakage at ff_hot small
XTN1 OUT1 TN1 VRF  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP1 OUT1 TP1 VRF  VMAX sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTN2 OUT2 TN2 VRF  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP2 OUT2 TP2 VRF  VMAX sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTN3 OUT3 TN3 VRF  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP3 OUT3 TP3 VRF  VMAX sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
* T4 to T6: under 1% at 10 uA
XTN4 OUT4 TN4 VRF  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP4 OUT4 TP4 VRF  VMAX sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN5 OUT5 TN5 VRF  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP5 OUT5 TP5 VRF  VMAX sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN6 OUT6 TN6 VRF  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP6 OUT6 TP6 VRF  VMAX sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- wiring
* RF pin and spine, V_RF rail
CRF  RF   VSS  40f
CVRF VRF  VSS  40f
.ends
