=====================
BAYREX design failures
=====================

Each entry is a failure met while designing, with its cause and the fix
taken, or the state in which it was left. Figures are schematic runs at tt
unless stated.

1. Pass devices too small for the high range
============================================

With 16 um pass devices and 1 pF coupling, a single stage driven at 1.4 V
showed a clamp drop of 1.3 V and a rectifier drop of 0.9 V at about 1.5 mA
peak, and delivered 0.11 mW of 1.2 mW. Cause: the pass devices carry the
whole coupling-capacitor current at the conduction peaks. Fix taken for the
first cut: none beyond the park and well fixes below, because wider devices
raise C_in in the low range. The small/wide split of stages 1 to 3 is the
planned fix.

2. Pump-node peaks forward-biased into VMAX
===========================================

At 0 dBm the pump nodes of the active stages swung 0.6 V above VMAX, which
the pass-device n-wells were tied to, and the junctions carried the
rectified current into VMAX. Fix: the n-well of each stage's pass and
steering devices sits on that stage's OUT, which the park pull-ups take to
VMAX when the stage is parked. The park pull-ups have their own well on
VMAX.

3. Gate steering to IN emptied the stage
========================================

Count 1 at 0 dBm collapsed V_RF from 1.15 V to 0.62 V in 300 ns. The
rectifier gate was taken to IN while X was high and stayed there while X
fell back through OUT, because the pull-up to OUT only acts once X is a
threshold below OUT. The rectifier then conducted backwards at full drive.
Fix: the gate is taken down to V_AUX, which rests one nfet threshold above
IN on a diode, so the reverse drive in that window is about a threshold.

4. Parked stages kept rectifying
================================

With 1 um park pull-ups, parked high-range stages pumped their outputs to
2.2 V, above VMAX. The bootstrap capacitor of the clamp gate and the
overlap capacitance of the rectifier coupled the pump node onto gates that
the pull-ups could not hold. Fix: 16 um park pull-ups in stages 1 to 3 and
a 3.2 pF reservoir on VMAX.

5. Threshold compensation loses to a plain diode connection (open)
==================================================================

Six stages at 0.7 V pin amplitude into 200 kohm delivered 1.5 uW with the
compensated stage and 4.4 uW with both pass devices diode-connected in the
same cell. Cause: in the low range a stage's boost (0.17 V) is below the
steering devices' thresholds, so the pull-up to OUT never acts and the
pull-down to V_AUX holds the gate above OUT. Each gate swing also moves
C_G.dV of charge from OUT towards IN every RF cycle. State: open. The next
attempt is a steering reference that tracks OUT rather than IN.

6. Low-range match loses two thirds of the power (open)
=======================================================

At -15 dBm the low-range pin presents about 15.6 kohm with 0.49 pF, a loaded
Q of 43 against the inductor's 30, so most of the available power is
dissipated in the inductor. The pin then swings 0.52 V, V_RF settles near
0.2 V into 200 kohm, and low-range trials cannot reach the window. State:
open, tied to entries 1 and 5 (C_in of stages 1 to 3).

7. Array leakage at ff_hot (open)
=================================

With RF off and V_RF held at 1.2 V at ff_hot the schematic draws 1.5 uA at
one stage and 150 to 240 nA at the other counts, against 100 nA. State:
open; the path at one stage has not been traced yet.
