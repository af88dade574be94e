* ---------------------------------------------------------------------------
* bayrex_array.spice  six rectifier stages with one tap gate each
* ---------------------------------------------------------------------------
* TN/TP close tap k (VMAX domain, complementary). PK/PKB park stage k.
* Stage 1 is never parked, so its park inputs are tied inactive here.
.subckt bayrex_array RF VRF VMAX VSS
+ TN1 TN2 TN3 TN4 TN5 TN6 TP1 TP2 TP3 TP4 TP5 TP6
+ PK2 PK3 PK4 PK5 PK6 PKB2 PKB3 PKB4 PKB5 PKB6 PW1 PW2 PW3 PWB1 PWB2 PWB3

* ---------------------------------------------------------------- high-range stages
* 0.29 mA average is about 1.5 mA peak through each pass device; 16 um
* is a compromise with the capacitance these stages put on RF in the low range
XS1  RF  VSS   OUT1 VSS  VMAX VMAX VSS bayrex_stage wpass=16 wsteer=4 wpark=16 ccw=22 cgw=10 cauxw=8 coutw=40 cbp=60f cx=20f
XS2  RF  OUT1  OUT2 PK2  PKB2 VMAX VSS bayrex_stage wpass=16 wsteer=4 wpark=16 ccw=22 cgw=10 cauxw=8 coutw=40 cbp=60f cx=20f
XS3  RF  OUT2  OUT3 PK3  PKB3 VMAX VSS bayrex_stage wpass=16 wsteer=4 wpark=16 ccw=22 cgw=10 cauxw=8 coutw=40 cbp=60f cx=20f

* ---------------------------------------------------------------- low-range stages
* a few uA each, so minimum steering and 0.2 pF coupling
XS4  RF  OUT3  OUT4 PK4  PKB4 VMAX VSS bayrex_stage wpass=4 wsteer=0.42 wpark=1 ccw=10 cgw=4 cauxw=3 coutw=12 cbp=15f cx=5f
XS5  RF  OUT4  OUT5 PK5  PKB5 VMAX VSS bayrex_stage wpass=4 wsteer=0.42 wpark=1 ccw=10 cgw=4 cauxw=3 coutw=12 cbp=15f cx=5f
XS6  RF  OUT5  OUT6 PK6  PKB6 VMAX VSS bayrex_stage wpass=4 wsteer=0.42 wpark=1 ccw=10 cgw=4 cauxw=3 coutw=12 cbp=15f cx=5f

* ---------------------------------------------------------------- tap gates
* T1 to T3: 2% drop at 0.3 mA; T4 to T6: under 1% at 10 uA
XTN1 OUT1 TN1 VRF  VSS  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XTP1 OUT1 TP1 VRF  VMAX sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTN2 OUT2 TN2 VRF  VSS  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XTP2 OUT2 TP2 VRF  VMAX sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTN3 OUT3 TN3 VRF  VSS  sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XTP3 OUT3 TP3 VRF  VMAX sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTN4 OUT4 TN4 VRF  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP4 OUT4 TP4 VRF  VMAX sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN5 OUT5 TN5 VRF  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP5 OUT5 TP5 VRF  VMAX sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN6 OUT6 TN6 VRF  VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP6 OUT6 TP6 VRF  VMAX sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- wiring
* estimated RF spine and VRF rail
CRF  RF   VSS  50f
CVRF VRF  VSS  40f
.ends
