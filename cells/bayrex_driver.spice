* ---------------------------------------------------------------------------
* bayrex_driver.spice  level shifters for taps and park, discharge buffers
* ---------------------------------------------------------------------------
* Inputs are VDD-domain logic in both polarities. Tap and park lines swing to
* VMAX so that they can hold any stage node off. With VDD absent every input
* reads 0 and NOVDD forces the shifters to their fallback state: T6 closed,
* nothing parked, every wide slice running.

* ---------------------------------------------------------------- level shifter
* Q follows A. DEF pulls Q low while VDD is absent. The pull-downs are five
* times the loads in W/L so that they win at VDD = 1.62 V against VMAX =
* 1.98 V. Every device is long to keep the off-state leakage, which loads
* VMAX, to a few nA per shifter at ff_hot.
.subckt bayrex_driver_shift A AB Q QB DEF VMAX VSS
XP1   Q      QB     VMAX   VMAX  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2   QB     Q      VMAX   VMAX  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1   Q      AB     VSS    VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2   QB     A      VSS    VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN3   Q      DEF    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

.subckt bayrex_driver SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SELB1 SELB2 SELB3 SELB4 SELB5 SELB6
+ PARK2 PARK3 PARK4 PARK5 PARK6 PARKB2 PARKB3 PARKB4 PARKB5 PARKB6
+ DISLI DISHI DISL DISH
+ TN1 TN2 TN3 TN4 TN5 TN6 TP1 TP2 TP3 TP4 TP5 TP6
+ PK2 PK3 PK4 PK5 PK6 PKB2 PKB3 PKB4 PKB5 PKB6
+ VDD VMAX VSS
+ PARKW1 PARKW2 PARKW3 PARKWB1 PARKWB2 PARKWB3 PW1 PW2 PW3 PWB1 PWB2 PWB3

* ---------------------------------------------------------------- VDD-absent detector
* long, weak pull-up: it fights the pull-down only while VMAX is above VDD
XPD   NOVDD  VDD    VMAX   VMAX  sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XND   NOVDD  VDD    VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
CND   NOVDD  VSS    2f

* ---------------------------------------------------------------- tap lines
XLT1  SEL1 SELB1 TN1 TP1 NOVDD VMAX VSS bayrex_driver_shift
XLT2  SEL2 SELB2 TN2 TP2 NOVDD VMAX VSS bayrex_driver_shift
XLT3  SEL3 SELB3 TN3 TP3 NOVDD VMAX VSS bayrex_driver_shift
XLT4  SEL4 SELB4 TN4 TP4 NOVDD VMAX VSS bayrex_driver_shift
XLT5  SEL5 SELB5 TN5 TP5 NOVDD VMAX VSS bayrex_driver_shift
* T6 is shifted inverted so that the fallback state closes it
XLT6  SELB6 SEL6 TP6 TN6 NOVDD VMAX VSS bayrex_driver_shift

* ---------------------------------------------------------------- park lines
XLP2  PARK2 PARKB2 PK2 PKB2 NOVDD VMAX VSS bayrex_driver_shift
XLP3  PARK3 PARKB3 PK3 PKB3 NOVDD VMAX VSS bayrex_driver_shift
XLP4  PARK4 PARKB4 PK4 PKB4 NOVDD VMAX VSS bayrex_driver_shift
XLP5  PARK5 PARKB5 PK5 PKB5 NOVDD VMAX VSS bayrex_driver_shift
XLP6  PARK6 PARKB6 PK6 PKB6 NOVDD VMAX VSS bayrex_driver_shift

* ---------------------------------------------------------------- wide-slice park lines
XLW1  PARKW1 PARKWB1 PW1 PWB1 NOVDD VMAX VSS bayrex_driver_shift
XLW2  PARKW2 PARKWB2 PW2 PWB2 NOVDD VMAX VSS bayrex_driver_shift
XLW3  PARKW3 PARKWB3 PW3 PWB3 NOVDD VMAX VSS bayrex_driver_shift

* ---------------------------------------------------------------- discharge
XPL1  DISLB  DISLI  VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNL1  DISLB  DISLI  VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPL2  DISL   DISLB  VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNL2  DISL   DISLB  VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPH1  DISHB  DISHI  VDD    VDD   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNH1  DISHB  DISHI  VSS    VSS   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPH2  DISH   DISHB  VDD    VDD   sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNH2  DISH   DISHB  VSS    VSS   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
