* ---------------------------------------------------------------------------
* bayrex_bias.spice  Beta-multiplier bias with start-up and enable
* ---------------------------------------------------------------------------
* Reference device: a pfet_01v8 w=0.5 l=2 with its source at VDD and its gate
* on PBIAS carries 50 nA at tt (43 nA at ss_cold, 64 nA at ff_hot).
.subckt bayrex_bias EN PBIAS VDD VSS

* pmos mirror, 50 nA each
XMP1 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6        $ reference device
XMP2 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6        $ reference device

* weak-inversion pair, 1:8
XMN1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ weak inversion at 50 nA
XMN2 PBIAS NBIAS SOURCE VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 8x MN1 for 75 mV across R

* degeneration, 1.4 Mohm
* One instance, because the kit's model costs the same simulation time at
* any length.
XR SOURCE VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=192

* enable
XMPI ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4            $ long for low leakage
XMNI ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4            $ long for low leakage
XMPE PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4        $ only holds a gate line
XMNE NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4       $ only holds a gate line

* start-up
* START is precharged while EN is low and follows a VDD ramp through CS, so a
* dead core is kicked after either event. NBIAS then clears START, and no
* static current flows once the core runs. The kick is kept weak to hold the
* start-up overshoot near 15 times the settled current.
XMPS START EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4        $ precharge only
XCS START VDD sky130_fd_pr__cap_mim_m3_1 w=3 l=3                                                 $ 20 fF against 5 fF on START
XMNS1 PBIAS START KICK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4    $ about 1 uA kick
XMNS4 KICK1 START KICK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4     $ about 1 uA kick
XMNS2 KICK EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4          $ cuts the kick while EN is low
XMNS3 START NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ clears START within 100 ns
.ends
