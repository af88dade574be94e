* ---------------------------------------------------------------------------
* bayrex_array.spice  six rectifier stages, wide slice and tap gates
* ---------------------------------------------------------------------------
* TN/TP close tap k (VMAX domain, complementary). PK/PKB park stage k and
* PW/PWB the wide slices. Stage k's pump node, bootstrap plate, V_AUX, clamp
* gate and clamp reference are the nets Xk, Bk, GRk, GCk and GHk, and the
* wide slice's are XW, GRW and GCW. Stage 1
* is never parked, so it has no park switches and its sinks end on VSS.
* Only stage 1 has a wide slice: each parked slice adds about 0.16 pF to the
* low-range C_in, so PW2, PW3 and their complements have no load.
.subckt bayrex_array RF VRF VMAX VSS
+ TN1 TN2 TN3 TN4 TN5 TN6 TP1 TP2 TP3 TP4 TP5 TP6
+ PK2 PK3 PK4 PK5 PK6 PKB2 PKB3 PKB4 PKB5 PKB6 PW1 PW2 PW3 PWB1 PWB2 PWB3

* ---------------------------------------------------------------- stages 1 to 3
* 24 um keeps the low-range C_in small; 1.25 pF coupling is about ten
* times the pump-node device capacitance
XS1  RF  VSS   OUT1 X1 X1 GR1 GC1 GH1 VSS VSS bayrex_stage wpass=24 ccw=25 cbw=15 cow=25
XS2  RF  OUT1  OUT2 X2 B2 GR2 GC2 GH2 PK2 VSS bayrex_stage wpass=24 ccw=25 cbw=15 cow=25
XS3  RF  OUT2  OUT3 X3 B3 GR3 GC3 GH3 PK3 VSS bayrex_stage wpass=24 ccw=25 cbw=15 cow=25
XP2  X2  B2  GR2 GC2 GH2 PK2 PKB2 VMAX VSS bayrex_park
XP3  X3  B3  GR3 GC3 GH3 PK3 PKB3 VMAX VSS bayrex_park

* ---------------------------------------------------------------- wide slice of stage 1
* 64 um for 0.22 mA at 0 dBm; wider converted less at tt. Its sinks are an
* eighth of the narrow slices' (1.9 Mohm): they draw about 0.5 uA from a
* 1.1 V OUT1 in the high range only, and the deeper V_AUX gained 1.6 points
* of PCE at one stage, tt, at the cost of RF-off leakage (design failures,
* entry 32). Parked in the low range they are off.
XW1  RF  VSS   OUT1 XW GRW GCW PW1 PWB1 VMAX VSS bayrex_wide wpass=64 wrep=3 ccw=40 cbw=25 cow=30 lsink=340

* ---------------------------------------------------------------- stages 4 to 6
* a few uA each in the low range only
XS4  RF  OUT3  OUT4 X4 B4 GR4 GC4 GH4 PK4 VSS bayrex_stage wpass=16 ccw=15 cbw=10 cow=20
XS5  RF  OUT4  OUT5 X5 B5 GR5 GC5 GH5 PK5 VSS bayrex_stage wpass=16 ccw=15 cbw=10 cow=20
XS6  RF  OUT5  OUT6 X6 B6 GR6 GC6 GH6 PK6 VSS bayrex_stage wpass=16 ccw=15 cbw=10 cow=20
XP4  X4  B4  GR4 GC4 GH4 PK4 PKB4 VMAX VSS bayrex_park
XP5  X5  B5  GR5 GC5 GH5 PK5 PKB5 VMAX VSS bayrex_park
XP6  X6  B6  GR6 GC6 GH6 PK6 PKB6 VMAX VSS bayrex_park

* ---------------------------------------------------------------- tap gates
* T1 to T3 carry 0.1 mA to 0.25 mA in the high range. The pfet's n-well is
* on VMAX, so its threshold rises with the body bias: a pfet_01v8 of 40 um
* gave 0.25 kohm to 2.9 kohm from OUT at 1.2 V and 1.0 V (18 kohm at 0.9 V,
* ss_cold) and lost 5% to 20% of the output. The lvt pfet and a short nfet
* give 47 ohm to 270 ohm over the three corners at 0.9 V to 1.2 V (design
* failures, entry 32). Off, the pfet's gate sits at VMAX and the nfet's at
* VSS, both beyond their sources.
XTN1 OUT1 TN1 VRF  VSS  sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTP1 OUT1 TP1 VRF  VMAX sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XTN2 OUT2 TN2 VRF  VSS  sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTP2 OUT2 TP2 VRF  VMAX sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
XTN3 OUT3 TN3 VRF  VSS  sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
XTP3 OUT3 TP3 VRF  VMAX sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.6 ps=160.6
* T4 to T6 carry a few uA at 0.6 V to 0.9 V in the low range, where the
* nfet does the work: 4 um at L = 0.15 um against the 1/0.5 um nfet that
* dropped 20 mV (6 kohm) at tt. The lvt pfet takes over near the limiter's
* 1.9 V.
XTN4 OUT4 TN4 VRF  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP4 OUT4 TP4 VRF  VMAX sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN5 OUT5 TN5 VRF  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP5 OUT5 TP5 VRF  VMAX sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTN6 OUT6 TN6 VRF  VSS  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTP6 OUT6 TP6 VRF  VMAX sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
