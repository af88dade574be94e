* ---------------------------------------------------------------------------
* bayrex_detect.spice  RF presence detector, VMAX domain
* ---------------------------------------------------------------------------
* RFOFF opens every tap gate while no RF is present, so the array cannot
* discharge the storage node. Small coupling capacitors keep the pump's
* own draw under 1% of the pin power at 0 dBm.
.subckt bayrex_detect RF RFON RFOFF VMAX VSS

* ---------------------------------------------------------------- pump
XC1  D1   RF   sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XA1  D1   D1   VSS  VMAX sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1  N1   N1   D1   VMAX sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XH1  N1   VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC2  D2   RF   sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XA2  D2   D2   N1   VMAX sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2  N2   N2   D2   VMAX sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XH2  N2   VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XC3  D3   RF   sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XA3  D3   D3   N2   VMAX sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3  DET  DET  D3   VMAX sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XH3  DET  VSS  sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* DET is clamped by a diode that XSN mirrors five times, so the pump cannot
* lift any node above VMAX at 0 dBm and its current sets the sense strength
XML  DET  DET  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- sense
* Long pull-up, so that a few hundred nA of pump current trips the sense.
XSP  RFOFF DET  VMAX VMAX sky130_fd_pr__pfet_01v8_hvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN  RFOFF DET  VSS  VSS  sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.61 as=0.61 pd=4.78 ps=4.78
XIP  RFON  RFOFF VMAX VMAX sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN  RFON  RFOFF VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
