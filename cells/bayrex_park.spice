* ---------------------------------------------------------------------------
* bayrex_park.spice  park switches of one narrow rectifier stage
* ---------------------------------------------------------------------------
* PK at VMAX and PKB at VSS park the stage. The array ties the stage's sink
* sources to PK, so a parked stage's sinks end on VMAX and carry nothing.
.subckt bayrex_park X B GR GC GH PK PKB VMAX VSS

* ---------------------------------------------------------------- bootstrap switch
* opens CB from X when parked; kept small, because its junctions on X add
* to C_in in every running and parked stage
XMBN  B      PKB    X      VSS   sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP  B      PK     X      VMAX  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- gate pull-ups
* Weak on purpose: a parked pump node still couples into GR and GC, and a
* strong pull-up would turn that current into loss.
XMUR  GR     PKB    VMAX   VMAX  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUC  GC     PKB    VMAX   VMAX  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XMUH  GH     PKB    VMAX   VMAX  sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
