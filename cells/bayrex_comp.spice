* ---------------------------------------------------------------------------
* bayrex_comp.spice  Two-stage comparator, PMOS input, with enable
* ---------------------------------------------------------------------------
* Offset: about 7 mV sigma input-referred (Pelgrom, 6.3 mV from the input
* pair and 3.4 mV from the nmos mirror). Systematic offset is under 1 mV.
.subckt bayrex_comp INP INN OUT EN PBIAS VDD VSS

* tail, 150 nA
XMT1 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6         $ reference device
XMT2 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6         $ reference device
XMT3 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6         $ reference device

* input pair
* Low-Vt devices leave the tail source in saturation with a 0.7 V input at
* 1.62 V.
XMIP MIRROR INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ area for offset
XMIN FIRST INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ area for offset

* mirror load
XMLD MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ area for offset
XMLO FIRST MIRROR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ area for offset

* swing clamp
* FIRST would otherwise rise to the tail, which sits 0.2 V higher for the
* 0.6 V threshold. Clamping it one Vgs above MIRROR keeps both delays equal.
XMCL FIRST FIRST MIRROR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ off at balance

* second stage, 50 nA
XMS1 SECOND PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6       $ reference device
XMGN SECOND FIRST FOOT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6    $ small gate on FIRST
XMEN FOOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4         $ long for low leakage
XMEP SECOND EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4       $ holds OUT low when off

* output inverter
XMOP OUT SECOND VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4      $ long for low leakage
XMON OUT SECOND VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4      $ long for low leakage
.ends
