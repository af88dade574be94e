* ---------------------------------------------------------------------------
* bayrex_divider.spice  Compensated V_RF divider, k = 0.98 or 0.9
* ---------------------------------------------------------------------------
* res_xhigh_po at w=0.35 gives about 0.5 Mohm per 68 um at tt. The string is
* 25 Mohm in the low range and 5 Mohm in the high range, where the lower
* section is shorted, so it draws 40 nA or 200 nA from a 1 V V_RF. Each
* section is one instance because the kit's model costs the same simulation
* time at any length. The ratios put each window as low as the best count's
* crossing within 64 clocks needs: 0.41 V to 0.61 V of V_RF in the low range
* and 0.44 V to 0.67 V in the high range.
.subckt bayrex_divider VRF EN RANGE TAP VSS

* sections
XRUP   VRF    TAP    VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=68    $ 0.5 Mohm
XRMID  TAP    SPLIT  VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=612   $ 4.5 Mohm
XRLOW  SPLIT  FOOT   VSS  sky130_fd_pr__res_xhigh_po w=0.35 l=2720  $ 20 Mohm

* compensation
* The lower capacitors are trimmed below the plain 1/R ratio to absorb the
* comparator inputs and resistor parasitics on TAP. A 0.5 V/us ramp tracks
* within 0.3 % in both ranges.
XCTOP TAP VRF sky130_fd_pr__cap_mim_m3_1 w=35 l=35               $ 2.45 pF, bottom plate on V_RF
XCMID TAP SPLIT sky130_fd_pr__cap_mim_m3_1 w=11 l=11               $ 0.24 pF
XCBOT SPLIT FOOT sky130_fd_pr__cap_mim_m3_1 w=3 l=3                 $ 18 fF

* switches
* Both switches sit at the foot of the string, where the voltage is low.
XMEN FOOT EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ a few kohm against 20 Mohm
XMRANGE SPLIT RANGE FOOT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ a few kohm against 4 Mohm
.ends
