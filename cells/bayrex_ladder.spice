* ---------------------------------------------------------------------------
* bayrex_ladder.spice  Threshold ladder on VREF, 0.6 V and 0.4 V
* ---------------------------------------------------------------------------
* res_xhigh_po at w=0.35 gives about 0.5 Mohm per 68 um at tt, so the ladder
* is 6 Mohm and draws 200 nA from VREF. Each section is one instance because
* the kit's model costs the same simulation time at any length. A layout's
* unit segments merge in series for LVS.
.subckt bayrex_ladder VREF EN V600 V400 VSS

* sections
XRUP   VREF  V600  VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=408     $ 3 Mohm
XRMID  V600  V400  VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=136     $ 1 Mohm
XRLOW  V400  FOOT  VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=272     $ 2 Mohm

* ground switch
XMEN FOOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ a few kohm, under 0.1 % of the ladder
.ends
