======================
BAYREX design failures
======================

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

With RF off and V_RF held at 1.2 V at ff_hot, the first schematic drew
1.5 uA at one stage and 150 to 240 nA at the other counts, against 100 nA.
After the park pull-ups became high-threshold and the level shifters long
(entry 8), the CI run measured 1083 nA, the worst of the six counts, in
either direction. Cause: low-threshold pass devices in parked and open
stages leak between VMAX, V_RF and ground. State: open; the paths have not
been separated yet.

8. VMAX selectors: leakage against tracking (open at the corners)
=================================================================

With 8 um low-threshold selectors, VDD leaked 1.3 uA into V_RF at ff_hot once
the search blocks were off (clkstop bench). Standard-threshold selectors cut
that to 0.7 uA but let VMAX sag 450 mV at ff_hot and 400 mV at ss_cold while
V_RF crossed VDD. Causes: the park pull-ups and the level shifters loaded
VMAX with leakage, and near VDD = V_RF only subthreshold current feeds VMAX.
Fixes taken: high-threshold park pull-ups, long level-shifter devices
(385 nA down to 72 nA), and 4 um low-threshold selectors. State: VMAX
tracks within 7 mV at tt and 4 mV at ff_hot, but sags 161 mV at ss_cold,
and 453 nA still flows from VDD into V_RF at ff_hot. The fix left is a
selector driven by a small always-on comparator of VDD and V_RF.

9. Lock benches stopped at the switch between trials
====================================================

The first whole-circuit lock runs ended with 'timestep too small' at the
first change of count (8.4 us), at the branch of a d_cosim output bridge.
Cause: the ideal bridge outputs drove the level-shifter gates directly with
0.3 ns edges. Fix: 1 kohm between each bridge output and the driver input,
standing for the output resistance of the standard cell, 1 ns edges, and
Gear integration in the whole-circuit run.

10. Every trial times out, so the lock is blind (open)
======================================================

With the specified loads connected, V_RF settles at 0.2 V (low range, tt)
and 0.49 V (high range, tt), below the window of 0.44 V to 0.67 V and 0.5 V
to 0.75 V, so all three trials score worst and the tie rule locks the
range's largest count. The PCE ratio is 1.0 wherever that count is also the
best (every corner but ff_hot in the low range, where it is 0.898). Cause:
the rectifier's PCE (entries 1, 5 and 6). State: open, shown by the rows
lock_low_timeouts and lock_high_timeouts.

11. Sensitivity current is negative (open)
==========================================

With V_RF held at 1.0 V and six stages, the array draws 20 nA (ss_cold) to
820 nA (ff_hot) from V_RF at -17 dBm, and more at -17 dBm than at -20 dBm.
Cause: reverse conduction of the compensated rectifier devices while their
gates lag the pump node (entry 5), which grows with the RF swing. State:
open.

12. Back-feed into an unpowered VDD (open)
==========================================

With RF at 0 dBm and VDD at 0 V, 3.2 uA to 8.8 uA flows into the VDD pin
(novdd bench). The drivers fall back as intended, so the path is through
devices whose sources or wells sit on VDD: the VMAX selector and the
VDD-domain discharge buffers are the suspects. State: open; the path has
not been traced yet.

13. Limiter idle current at ff_hot (fixed)
==========================================

The first limiter held V_RF between 1.67 V and 1.93 V at 0.5 mA and was
stable at every corner, but drew 210 nA at 1.5 V and 12.7 nA at 1.2 V at
ff_hot, against 50 nA and 5 nA. Cause: the diode-stack detector's trip point
moves 0.16 V over the corners, and a stack that meets both the clamp at
ss_cold and the idle current at ff_hot needs a current ratio of 56 over that
span where the best stacks give 52. A slower detector met the idle current
but peaked at 2.08 V to 2.29 V and oscillated. Fix: the clamp detector's
stack is switched off below the clamp by a second, longer stack of the same
kind at a few nA, whose trip follows the clamp over the corners, and a
0.2 pF feed-forward capacitor from V_RF turns it on during fast rises. The
schematic runs of the limit bench (``signoff sim`` at tt, ss_cold and
ff_hot) read 23.0 nA at 1.5 V and 2.05 nA at 1.2 V at ff_hot. The settled clamp is lowest at ff_hot (1.671 V) and the peak
highest at ss_cold (1.939 V).

14. Sensitivity read with its sign inverted and before it settled (fixed)
=========================================================================

The sense bench printed -i(Vhold), but i(Vhold) is positive when the array
delivers current into the held V_RF. It also read one window between 278 ns
and 500 ns after initial conditions, while stage outputs refreshed by about
10 nA settle with time constants near 2 us. Fix: the bench reads +i(Vhold)
over three successive 1 us windows, extrapolates the settled current from
them (bayrex.measure.settled), and prints the gap between the last window
and the extrapolated value, which a project row bounds at 0.5 nA.

15. Stage attempt 1: gate bias from neighbouring nodes (open)
=============================================================

The rectifier gate was tied to the stage's IN and the clamp gate to the
previous stage's pump node, so each device is compensated by one stage
voltage and draws no static current. Exploratory schematic runs of a
five-stage chain (24 um / 16 um pass devices, kit bottom-plate figures, ideal
sine at the pin, V_RF held, match share computed from the printed R_in and
C_in with the Q = 30 inductor; no tap gates or parked stages) gave a
low-range PCE of 13.0% at tt, 6.1% at ss_cold and 9.7% at ff_hot (R_in
4.5 kohm, C_in 0.24 pF, pin share 63% at tt). Causes: the compensation is a
stage voltage at every corner, too little at ss_cold and too much at ff_hot,
and stage 1, whose IN is VSS, gets none. With RF off the gates sit at lower
DC nodes, so a one-stage count would short V_RF to ground.

16. Stage attempt 2: replica-referenced V_AUX with swing-driven sinks (open)
============================================================================

The rectifier gate was held on a cap_mim_m3_1 (V_AUX) one replica threshold
below OUT: a pfet_01v8_lvt of the pass length, diode-connected from OUT,
carries the current that an nfet_01v8_lvt gated by the pump node pulls to
IN in the positive phase. The clamp gate was bootstrapped on the pump node
with a replica of its own. The same chain runs gave 8.6% at tt, 3.5% at
ss_cold and 13.7% at ff_hot. Cause: the sink current grows exponentially
with the pump-node swing, so in the low range it is a few nA and the
replica sets almost no compensation. With ideal 50 nA sinks in place of the
nfets the same stage gave 14.6%, 15.7% and 13.4%, flat over the corners,
because the pass device's reverse current is then the sink current times
the width ratio at every corner. In the high range one such stage (88 um)
gave 31% to 36% at tt and ss_cold and 27% to 33% at ff_hot.

17. Stage attempt 3: replica-referenced V_AUX with sinks to VSS (open)
======================================================================

The sinks were made real: an nfet mirror from a 50 nA master, or a 10 Mohm
res_xhigh_po from V_AUX to VSS, and the clamp gate's positive peaks were
held at V_AUX by a small pfet_01v8_lvt. The chain runs gave 11.3%, 6.4% and
9.2% (mirror) and 10.4%, 9.2% and 9.2% (resistor) at tt, ss_cold and ff_hot,
and 30.6%, 36.7% and 24.6% in the high range. Cause: in the low range the
rectifier gates of stages 1 and 2 must sit below VSS (the ideal sink pulled
stage 1's to -0.17 V at ss_cold), which no sink to VSS can do, and at
ss_cold the mirror's first stages fell into a state with OUT1 below ground.
The next attempt is a negative sink rail from a small negative pump on RF,
with the sinks as resistors, which have no junction to forward-bias.

18. Integrated array with slices and parking (open, not landed)
===============================================================

The attempt-3 stage was built into a six-stage array with a wide slice on
stage 1, parked stages and the tap gates. Single runs at tt with an ideal
1.4 V sine at the pin and V_RF held at 1.2 V (count 1) showed three faults.
The swinging pump nodes of the parked stages rectified through their
junctions into VMAX, which rose to 2.14 V while the pin drew 5.7 mW.
Holding those pump nodes at VSS through nfet switches stopped that but cost
about 0.3 mW in the switches (rectifier efficiency 24%, against 35% with
the parked stages removed). The wide slice's switched n-well swung with the
pump node until a 0.8 pF cap_mim_m3_1 held it. The array alone simulated at
about 300 s of CPU per microsecond with a 20 ps step, so the sixteen lock
runs would have taken the sign-off far past its 120 minutes. The array was
therefore not landed, and the first cut stays in the sign-off. The low-range
runs of the same array delivered about 5 nA, because the detector of entry
19 held the tap gates open.

19. RF presence detector for the tap gates (open, not landed)
=============================================================

A three-stage pump of 4.5 fF capacitors drove a sense inverter in the VMAX
domain that opened every tap gate while no RF was present, so that the
array cannot discharge a held V_RF (the leakage row). At tt its output
reached only 0.36 V with a 0.4 V sine and 0.48 V with 0.6 V, under the
sense threshold, and the long pull-up drew 76 nA (tt) to 640 nA (ff_hot)
from VMAX at those levels. Causes: the pump diodes' wells on VMAX gave them
a reverse body bias, and the clamp diode on its output loaded it. The next
attempt puts each diode's well on its own output node and senses with a
mirror against a current, not a threshold.

20. Terminal voltages above 1.95 V at 0 dBm (open)
==================================================

The device-stress bench (seven cases at 0 dBm in the high range, counts 1
to 3 loaded and unloaded and EN low) read 2.64 V to 2.95 V at tt on the
first-cut array, the worst on stage 1's clamp-gate park pull-up from drain
to gate with EN low, three stages and no load. The running stage's clamp
gate follows its pump node to -0.91 V while the pull-up's gate and source
sit on VMAX, which parked stage outputs pump to 2.03 V to 2.11 V. Parked
stage 6's pump node swings from 0.45 V to 2.88 V, so its steering nfet sees
up to 2.89 V from gate to body. Cause: parked pump nodes swing freely (DR-12).
State: open, for the array redesign.

21. Limiter enable stacks swing past the rails in transient (open)
==================================================================

While the limit bench ramps V_RF at 0.5 V/us, the nodes between the series
l=20 devices of the limiter's enable detector read -3.4 V to +3.1 V for
about 1 us at tt, and -3.6 V to +3.0 V at ff_hot. The faster low-range rise
(22 pF) gives -5.8 V to +4.8 V. A DC sweep of the same cell holds them
within 0.1 V of their ends, and at tt a ten times smaller step or
trapezoidal integration gives the same excursions, so they come from the
model's quasi-static charge partition on gates of 8 um2 to 20 um2 that carry only pA,
not from the integration. EN and V_RF move smoothly through it, and the
idle instances, held at DC, show none. The device-stress bench will read
these nodes as overstress. State: open. One device per branch is not
possible because the kit's models end at l=20 um.

22. Limiter at crossed resistor corners (open)
==============================================

At the crossings of the crossed-corner table the limiter peaks at 1.963 V
at ss, 0 C with low resistors (against 1.95 V), and draws 52.7 nA at
1.5 V at ff, 70 C with high resistors (against 50 nA). Cause: both
detectors turn a stack current into a voltage across res_xhigh_po, whose
sheet resistance moves 15% either way independently of the transistors. Low
resistance delays the shunt gate, and high resistance raises EN at 1.5 V so
that the clamp stack is partly on. The attempts below are schematic runs of
the limit bench at 13 combinations of process, temperature and resistor
corner.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - RE 35 Mohm in place of 41 Mohm
     - 29.4 nA at ff, 70 C, high resistors, but the 22 pF clamp oscillates
       by 208 mV to 493 mV at ss, 70 C
   * - 2:1 copy into 2.5 Mohm, for a faster gate
     - peak 1.923 V at ss, 0 C, low resistors, but the 22 pF clamp
       oscillates by 380 mV to 540 mV at every corner tried
   * - shunt w=16 l=0.4 in place of w=20 l=0.5
     - peak 1.944 V, but the 22 pF clamp oscillates at 70 C
   * - MEN l=2
     - 46.5 nA, but the peak rises to 1.967 V
   * - 18 fF to 98 fF from V_RF to the shunt gate
     - the peak rises to 1.976 V to 2.011 V

The row limiter_stable_low now holds the 22 pF ripple, so the oscillation
cannot pass unseen. State: open. The next attempt is a detector whose trip
depends on a resistor ratio, not on a resistor value.

23. Comparator delay match at the fs corner (open)
==================================================

At fs, 1.8 V and 27 C the two comparators' delays differ by 139 ns
(against 50 ns): 190 ns and 291 ns rising, 164 ns and 303 ns falling. The
static thresholds are within 1 mV of the ladder taps. Cause: at fs the
swing clamp, an nfet_01v8_lvt diode from FIRST to MIRROR with its body on
VSS, does not conduct before FIRST reaches the tail. FIRST of the 0.6 V
comparator then swings 0.2 V further, and the far comparator's tail follows
the input and kicks the ladder taps through the input gates by up to 20 mV,
twice the overdrive. A 0.3 pF capacitor on each tap cut the mismatch to
57 ns but slowed the ladder's settling to 4.5 us, past the 4 us settle time
of 128 clocks, and a wider clamp slowed both comparators (371 ns at fs).
State: open. The next attempt is a clamp referred to the tail rather than
to MIRROR.


24. Stage attempt 4: steered replica V_AUX with a switched bootstrap (in use)
=============================================================================

Exploratory schematic chain runs (four stages or one, the L-match redesigned
from the printed R_in and C_in, V_RF held and stepped onto the load line,
300 ns to 900 ns from initial conditions, no tap gates, VMAX an ideal source)
took the attempt-3 stage through these steps. The low-range figures after
the wide slice was added are inflated by about 2.5 points by the fault of
entry 26, which the chain runs shared.

.. list-table::
   :header-rows: 1

   * - Step
     - Low range, count 4, tt
     - High range, count 1, tt
   * - attempt 3 with parked stages
     - 3.5% (R_in 1.9 kohm)
     - not run
   * - parked pull-ups 0.42/4 um instead of 1/0.15 um
     - 12.4% (ss_cold 12.6%, ff_hot 7.0%)
     - not run
   * - clamp peaks held at a four-times-wider replica (GH)
     - 11.5% (ss_cold 11.3%, ff_hot 11.0%)
     - 10.0%; 17.7% with the parked bootstrap switched off
   * - wide slice of 64 um, clamp peaks held above OUT
     - 12.5% (ss_cold 9.9%, ff_hot 13.7%)
     - 25.2% (ss_cold 26.2%, ff_hot 23.1%)
   * - sinks steered by an nfet_01v8_lvt on X
     - 12.2% (ss_cold 9.1%, ff_hot 13.0%)
     - 24.8%

The project's pce benches (signoff sim, schematic, with the real drivers,
VMAX, limiter and tap gates) then read, at the best count:

.. list-table::
   :header-rows: 1

   * - State of the array
     - pce_low
     - pce_high
   * - clamp lift a tenth, 680 um sinks, wide slice's well on OUT
     - 10.5% (tt), 15.0% (ff_hot), both inflated by entry 26
     - 25.6% (tt), 28.6% (ss_cold), 18.0% (ff_hot)
   * - clamp lift a hundredth (pce_low with the wide slice's well switched,
       pce_high before)
     - not settled at any corner
     - 16.3% (ff_hot); not settled at tt
   * - clamp lift a tenth, 2720 um sinks (this version, CI rehearsal)
     - 10.4% (ff_hot, inflated, review RV-8); not settled at tt, ss_cold
     - 17.8% (ff_hot); not settled at tt, ss_cold

Causes found on the way. A parked stage's clamp gate, held by a pull-up
against its bootstrap capacitor, dissipated about 12 uW a stage at -15 dBm.
A clamp gate referenced to V_AUX drove the clamp backwards at ff_hot. At
0 dBm a parked pump node coupled through the bootstrap capacitor turned the
parked clamp on, and the parked stages pumped about 0.65 mW into VMAX, so
the bootstrap is switched off when parked. A clamp gate referenced to its
own pump node's peaks converted less in both ranges, and one restored to
the mean of V_AUX through 1 Mohm converted 4.3% in the low range.

The clamp gate's positive peaks are held by a diode, and only a small lift
current (MPL) pulls them back up, so the gate settles with a time constant
of C_GC n V_T / I_lift. With no lift or a hundredth of the reference current
that is tens of microseconds, and every pce window drifted. A tenth
settles within about 5 us and costs part of the clamp's compensation. At
ss_cold the low range is also short because the V_AUX of stages 1 and 2
cannot go below VSS. State: in the array, with the figures of the README.
The low-range row stays open.

25. PCE benches that never settled (fixed)
==========================================

The pce benches estimated the settled V_RF by a secant on two 150 ns runs
and then read three windows with the storage capacitor and the load. With
the new stage the windows kept moving: V_RF, loaded by 200 kohm and 22 pF
or 5.1 kohm and 1 nF, settles with a 4 us to 5 us time constant, and the
short runs' currents were not settled enough to aim the secant. Holding V_RF
at the secant's voltage instead left the delivered current 3% to 27% off
the load line. Fix: each PCE run loads V_RF with the range's resistor and a
capacitor of 2 pF (low) or 20 pF (high), whose time constant is 0.1 us to
0.4 us, starts V_RF at a per-count guess and the stage gate nodes at their
offsets from an 8 us run, and reads three windows after 250 ns. The storage
capacitor's size bears on the charge time, which the lock benches measure
with the real capacitor, and not on the settled PCE.

26. Parked wide slice fed VDD current into OUT1 (fixed)
=======================================================

With the wide slice parked in the low range, its gates were pulled to VMAX
while its n-well sat on OUT1, near 0.2 V. The junctions of the gate nodes,
and the clamp-gate diode MPK, then carried about 4 uA from VMAX, which VDD
supplies, into OUT1. The lock bench read a control current of 5.3 uA at tt
against 1.5 uA, and the low-range PCE and chain figures were about 2.5
points high. Fix: the wide slice's n-well is switched from OUT to VMAX when
parked, with a 0.8 pF cap_mim_m3_1 to hold it, and MPK refers to that well.

27. Trials too slow to cross the window (open in the low range)
================================================================

With the new stage the whole-circuit lock runs at tt still time out in
every trial. In the low range V_RF settles near 0.8 V at the best count,
and from the bottom of the window its recharge, with a time constant of
about 2.4 us (22 pF against 200 kohm in parallel with the rectifier's own
output resistance), reached 0.61 V after 64 clocks, short of the 0.67 V top
of the window at a divider ratio of 0.9. In the high range the best count
delivers about 210 uA at 0.55 V, little more than the 224 uA it delivers at
1.14 V, so the net current into 1 nF is about 100 uA and V_RF climbs about
0.1 V/us: from 0.5 V to 0.75 V it took 62 to 64 clocks at a ratio of 0.8.
The divider ratios were moved to 0.98 (low) and 0.9 (high), and at tt the
best count then took 67 clocks from 0.44 V to 0.67 V in the high range, and
the low range still did not cross. Cause: at 32 MHz, 64 clocks hold only
about 0.2 V of recharge in either range, so the window must be at most
0.2 V wide in V_RF, which with the 0.4 V and 0.6 V thresholds means a ratio
of 1.0. The next step is a divider that passes V_RF straight
to the comparators during the trials (ratio 1.0 in both ranges).

With the tap gates and the wide slice's bias of entry 32, one stage in the
high range crossed its trial in 59 to 101 half clocks of 128 at tt, ss_cold
and ff_hot and in all five mismatch samples (CI rehearsal of commit
041438f), so the high range locks one stage on its own trial. In the low
range every trial still timed out at tt and ss_cold and in all five
samples (ratios 0.710 to 0.874); at ff_hot four stages crossed. Four
stages, the best count,
settle near 0.72 V, so the recharge from 0.41 V towards 0.61 V slows near
the top of the window. State: open in the low range; the window cannot move
below 0.4 V of V_RF with a divider, so the low range needs a higher
settled V_RF, which is the PCE row's own shortfall.

28. Sink currents loaded the chain at -17 dBm (fixed in part)
=============================================================

With 680 um sink resistors (about 3.9 Mohm), every running stage drew two
branches of about 0.1 uA to 0.2 uA from its output to VSS. At -17 dBm, with
six stages and V_RF held at 1.0 V, the chain delivers only about a
microampere, so the sense bench read +842, +252 and +120 nA over three
windows at tt and +384, -19 and -167 nA at ss_cold: a net current out of
V_RF. Fix: 2720 um sinks (about 15 Mohm), which gave 690 nA at tt and
1723 nA at ff_hot. At ss_cold the windows still fall (+836, +635, +443 nA)
and the row is not measured. The review found that in stages 3 to 6 the
pump node never falls below the sink nfet's threshold, so the sinks conduct
in both phases (RV-3). State: open at ss_cold.

29. Leakage through the compensated pass devices (open)
=======================================================

With RF off and V_RF held at 1.2 V at ff_hot, count 1, the array drew
4187 nA with the 680 um sinks and 1583 nA with the 2720 um sinks, against
100 nA (the first cut drew 1083 nA). Cause: with no RF the replica still
sets the rectifier gates one replica threshold below OUT, the clamp gates
sit near their sources, and the sinks stay on because their gate, the pump
node, sits near OUT. The 24 um and 64 um pfet_01v8_lvt at L = 0.35 um of
stage 1 then conduct from V_RF to VSS. The review found that a clamp of
L = 1 um alone still leaks 127 nA (RV-1). State: open; the gates must be
taken above their sources when no RF is present, which needs the RF
presence detector.

30. Operating point of the whole circuit at ss_cold (fixed)
===========================================================

With the new divider (20 Mohm lower section), the clock-stop deck failed at
ss_cold before its transient started: the operating point of the
switched-off divider string, which floats at V_RF, wandered far enough for
the res_xhigh_po model's expression to overflow. Fix: the whole-circuit
decks give the string's nodes a nodeset at V_RF. The same deck then met
every clock-stop row at ss_cold.

31. Leak bench refused a settled window (fixed)
===============================================

At count 4 the leak bench's three windows read -13.9 nA with steps of
0.03 pA, and the settling check, with its default relative resolution of
1e-6, called them an undamped drift, so the bench printed nothing. Fix: the
leak bench's settling check takes a relative resolution of 1e-4.

32. Clamp gates, tap gates and bench start (attempt 5, in use)
==============================================================

Exploratory runs of the project's PCE deck, 1.4 us to 3 us long with the
window means of every stage node printed (schematic, not a signoff bench;
figures at tt unless stated), showed why the PCE windows of entry 24 kept
moving. With MPL a tenth of the GH replica, the clamp gates crept down
(OUT1 minus the gate mean of stage 1 went from 0.84 V to 0.96 V in 2 us at
0 dBm, one stage) and PCE fell from 25.1% at 0.9 us to 24.0% at 2 us; with
three stages it fell from 9.1% to 7.2%. Changes, in order:

- MPL as wide as the GH replica in every slice, and as the replica in the
  wide slice: the high-range runs settled within about 1 us, at 23.7% (one
  stage) and 6.8% (three). With the wide slice's sinks also shorter (next
  item), one stage reached 25.3%, settled. But the sense bench
  (signoff sim, -17 dBm, V_RF held at 1.0 V) then read windows of 354, 60
  and -2 nA at ss_cold (settled estimate -18 nA) and 362 nA at tt, against
  836, 635 and 443 nA before; with MPK widened as much as MPL, -21 nA. The
  strong mirror lifts the clamp gates of the narrow slices too far for the
  swing at -17 dBm. With the narrow slices' mirror back at a tenth and the
  strong one kept in the wide slice, which runs in the high range only, the
  sense bench read 724 nA at tt and 892, 664 and 456 nA at ss_cold.
- Sinks of the wide slice at 340 um (1.9 Mohm) in place of 2720 um, for a
  deeper V_AUX at 0 dBm. The narrow stage 1 keeps 2720 um, because at
  -17 dBm its output sits near 0.7 V and a 1.9 Mohm pair of sinks would draw
  up to about 0.5 uA of the 0.7 uA that six stages deliver. The cost is in
  the leakage row, already missed (entry 29): with RF off the wide slice's
  stronger replica current turns its pass devices further on. The leak
  bench at ff_hot, count 1, read 2735 nA in the state kept against 1583 nA
  before these changes; the shares of the sinks and of the new tap gates
  were not separated.
- Tap gates. OUT2 sat 0.21 V above V_RF at 154 uA with two stages, and OUT3
  0.30 V above it at 122 uA with three. A DC run of the tap alone gave
  1.4 kohm at tt from 1.0 V (2.9 kohm at ss_cold, 18 kohm from 0.9 V at
  ss_cold): the pfet_01v8's n-well sits on VMAX, and the body bias lifts its
  threshold to near its gate drive. T1 to T3 became a 40/0.15 um nfet_01v8
  and an 80/0.35 um pfet_01v8_lvt, 47 ohm to 270 ohm over the three corners
  from 0.9 V to 1.2 V; T4 to T6 a 4/0.15 um nfet and a 4/0.35 um lvt pfet,
  against the 1/0.5 um nfet that dropped 20 mV (6 kohm) at six stages in the
  low range. With the strong mirror everywhere, signoff sim of pce_high gave
  26.1% at tt (one stage, gap 0.09 points), 19.6% at ff_hot and, at ss_cold,
  windows that still moved (23.5% estimated, last 25.0%).
- Bench start: each running stage's pump node and clamp gate now start at
  their settled means, since the bootstrap capacitor holds their
  difference, and so do the wide slice's nodes; the state comes from long
  runs of the bench's own deck (benches/start_state.py). At 0 dBm V_RF
  still dipped by about 0.1 V between 0.3 us and 0.6 us at tt and was
  settled by 0.7 us, so the windows start at 0.7 us.

In the state kept (narrow mirror at a tenth, wide mirror and sinks strong,
new tap gates), one stage at 0 dBm ran at 25.9% at tt from 0.9 us to 2 us,
drifting down by 0.02 points a window, and settled at 19.9% at ff_hot; at
ss_cold it swung between 18.7% and 26.6% with a period near 1 us and had
not settled at 2 us. The low range did not settle in any of these runs: at
four stages PCE fell from 9.0% to 8.3% over 2 us, with stage 1's V_AUX and
clamp reference rising towards OUT1 (from 0.14 V to 0.09 V and from 0.10 V
to 0.05 V below it), because at 0.2 V its sinks have no headroom above VSS
and carry a few nA. State: in use. The high range misses 25% at ff_hot,
where the replicas set V_AUX only 0.04 V below OUT1; the ringing at ss_cold
and the low range's stage-1 bias are open.

33. Sensitivity at ss_cold does not hold 1.0 V (open)
=====================================================

The sense bench reads three 1.5 us windows after 0.6 us, and at ss_cold its
windows kept falling (892, 664 and 456 nA in the state of entry 32), so the
row was never decided. The same deck (-17 dBm, six stages, V_RF held at
1.0 V, schematic, ss_cold) was run for 20 us outside the sign-off. The
delivered current, in 1 us windows, fell from 877 nA to +4.0 nA at 14 us to
15 us and to -9.8 nA at 19 us to 20 us, with steps shrinking by about a
quarter a microsecond, which extrapolates to about -14 nA. At ss_cold the
array therefore does not hold V_RF at 1.0 V at -17 dBm. The cause is not
isolated: the largest static loads known are the replica and
clamp-reference sinks, two branches a stage of 15 Mohm at the stage
outputs (entry 28), and the slow fall follows the stage bias nodes, which
settle over microseconds (entry 32). Attempts on this row: the 680 um and
2720 um sinks (entry 28) and the state of entry 32. State: open, best settled figure about -14 nA at ss_cold
(extrapolated); at tt the bench reads 724 nA.

34. Non-physical operating point of the clock-stop deck at ss_cold (fixed)
==========================================================================

With the tap gates of entry 32, the clock-stop deck at ss_cold read the
discharge line low before EN fell (clkstop_discharge_on 10 nV against at
least 1.5 V): the logic never discharged V_RF. The deck's operating point
had put the limiter's shunt gate at -45 kV and V_RF at -0.77 V, against a
1.0 V source through 20 kohm, and the transient kept it. The runaway node
is the limiter's 5 Mohm res_xhigh_po, whose model is known to give false
operating points of hundreds of volts; the cause was not traced further.
Fix: the whole-circuit decks give the limiter's shunt gate and detector
enable a nodeset at VSS, beside the divider's, and the operating point
then holds V_RF at 0.9988 V. A run of the kit's model check at ss_cold
also flags the limiter's 0.42/20 um pfet_01v8 (a negative channel-length
modulation parameter in its bin), which the sign-off's decks do not check;
that device is left as it is, since the limiter's rows are met at every
corner and crossing.

35. Rows still missed, with their recorded attempts
===================================================

The rows below are still missed on the replica-compensated array. Each is
listed with the entries that record an attempt on it and the analysis of
why it falls short. They stay in signoff/pending with their best figures
until the whole specification is built, and the next rectifier round takes
them up together, because they share one cause (DR-15 of the design
review).

.. list-table::
   :header-rows: 1

   * - Row
     - Attempts (entries)
     - Why it falls short
   * - sensitivity, sense_settled
     - first cut (11), sign and windows (14), 680 um and 2720 um sinks
       (28), strong and weak clamp mirror (32), 20 us run (33)
     - Two 15 Mohm sinks from every running stage's output to VSS take a
       large share of the roughly 1 uA that six stages deliver at -17 dBm,
       and at ss_cold the chain falls below 1.0 V as its bias nodes settle
       over tens of microseconds.
   * - pce_low
     - first cut (5, 6), stage attempts 1 to 5 (15, 16, 17, 24, 32)
     - The shunt-inductor match passes 38% to 53% of the available power,
       and the rectifier converts 10% to 22% of the pin power. Stage 1's
       output sits near 0.2 V, so its sinks to VSS have no headroom and
       its V_AUX cannot go below VSS, where the compensation needs it.
   * - pce_high at ff_hot and ss_cold
     - stage attempts 2 to 5 (16, 17, 24, 32)
     - At ff_hot the replicas set V_AUX only 0.04 V below OUT1, so the
       rectifier is barely compensated. At ss_cold one stage's output rings
       with a period near 1 us and its windows never settle.
   * - leakage
     - first cut (7), RF presence detector (19), sink lengths (29), wide
       slice sinks (32)
     - With RF off the replicas still hold the pass gates one replica
       threshold below OUT, and the sinks stay on because the pump node sits
       near OUT. Stage 1's 24 um and 64 um pass devices conduct from V_RF
       to VSS. No compensation that flows without RF can meet 100 nA.
   * - lock_low, lock_low_mismatch, lock_low_timeouts, lock_low_informed
     - first cut (10), divider ratios 0.9 and then 0.98 (27), tap gates and
       start state (32)
     - At 32 MHz, 64 clocks hold only about 0.2 V of recharge. Four stages
       settle near 0.72 V at tt, so from the bottom of the 0.41 V to
       0.61 V window the recharge slows near its top and every trial times
       out. The window cannot move lower with a divider, so the row needs a
       higher settled V_RF, which is the shortfall of pce_low.
   * - novdd_backfeed
     - first cut (12); the selector changes of entry 8 moved it from
       3.2 uA to 8.8 uA down to 1.13 uA to 1.45 uA
     - RF power reaches the unpowered VDD pin through the VMAX selector and
       the VDD-domain discharge buffers. Only one attempt aimed at this row
       itself, so three attempts are not yet recorded.
   * - clkstop_current, clkstop_settled, vmax_tracking
     - low-threshold selectors of 8 um, standard-threshold selectors, and
       4 um low-threshold selectors with high-threshold pull-ups and long
       level shifters (8)
     - A cross-coupled selector trades one against the other. Low
       thresholds let VDD leak into V_RF once the search blocks are off,
       and high thresholds leave VMAX fed only by subthreshold current
       when VDD and V_RF are equal. The fix left is a selector driven by a
       small always-on comparator of VDD and V_RF.

36. The raw extraction simulated five times slower (fixed)
==========================================================

Magic's extraction of the drawn array gives each 2720 um sink as 16
res_xhigh_po segments and each wide device as its 8 um fingers (194
resistor segments and 154 transistors, against 13 and 95 in the
schematic). A 100 ns run of the high-range PCE deck at tt (three stages,
single ngspice runs outside the sign-off) took 143 s of CPU with it,
against 28 s with the schematic. Cause: each res_xhigh_po instance is a
behavioural resistor evaluated at every time step. Fix: make extract joins
each sink's segments into one resistor and merges parallel fingers into one
instance with m (layout/merge_extracted.py), which ran the same deck in
26 s. Joining the segments alone took it to 43 s, and the fingers made up
the rest. The merged netlist's output power over that run was within 1.3%
of the raw extraction's, and signoff checks that it matches the schematic.

37. Extracted input capacitance and a sink coupled into the clamp reference (open)
==================================================================================

With the series matches sized on the schematic's R_in and C_in, the first
extraction of the drawn array collapsed in the low range (six stages at
-15 dBm, tt: 0.05% after 5 us, C_in 0.82 pF against 0.52 pF). Copies of the
extracted netlist with groups of capacitors removed (high range, three
stages, 100 ns at tt) showed where the capacitance sits: the pump nodes'
wiring, 76 fF to VSS and 84 fF to the stage outputs over the six stages and
32 fF on the wide slice, adds 0.19 pF to C_in, the gate nodes 0.09 pF and
the RF spine's 147 fF to VSS 0.14 pF, against 0.38 pF with no parasitics.
The capacitance from RF to the pump nodes (57 fF on each 25 um coupling
MIM, the top plate's strap over the bottom plate) sits in parallel with the
coupling capacitors and moved nothing.

Each sink's switched end (NH, the drain of the sink nfet, which the pump
node switches at RF) ran on the trunk beside the clamp reference GH and
coupled 12 fF into it, against the 32 fF MIM that holds GH to OUT. Fix
taken: the switched ends' trunks sit beside the pump node's, which cut
that coupling to 3 fF. The joints inside each sink, whose mutual
capacitance the merged netlist first put across the sink's ends, are now
left out of it, because the sink's own RC keeps them quiet at RF.

With the matches sized again on the extracted array (rf_low.inc and
rf_high.inc), the start-state runs at tt (5 us low, 2 us high, last 200 RF
cycles) read 3.4% at four stages in the low range (V_RF 0.46 V, R_in
4.7 kohm, C_in 0.754 pF) and 29.5% at one stage in the high range (R_in
1.26 kohm, C_in 0.621 pF). The schematic, with its estimated loads and the
match sized on it (59.5 nH), read 12.6% (V_RF 0.89 V) and 28.6% in the same
runs. At C_in 0.754 pF the low-range pin's series equivalent is 11.5 ohm,
so the match passes about 48% of the available power against 60%, and the
pin swings 0.38 V against 0.47 V, where a threshold-limited chain of four
stages converts 7% of the pin power against 21%. State: open. The low
range needs about 0.25 pF less on RF: shorter pump-node trunks kept off the
stage-output and VSS trunks, the wide slice's pump node (33 fF to VSS, and
parked in the low range) moved next to the spine, and a narrower spine.

38. Start-state run stopped at ff_hot (fixed)
==============================================

The generator now writes the state file after each run, so that a stopped
run keeps what it finished. Its first such run on the extracted array
stopped at ff_hot with a JSON error: a run still going read the file while
the generator was writing it. The tt and ss_cold states and six stages at
ff_hot were kept, and the rest of ff_hot holds the previous array's state.
Fix: the file is written beside and then moved into place, so a reader sees
the old file or the new one. A second run then wrote the ff_hot state.

39. Whole-circuit runs stopped at the first trial (fixed)
=========================================================

In the CI run of commit b54fdae, five of the sixteen lock runs (lock_low at
tt, ff_hot and in mismatch samples 1 and 5, and lock_high at ff_hot)
stopped at 2.346 us with 'timestep too small' at the branch of a d_cosim
output bridge, where the first trial applies its count and discharge. That
is the failure of entry 9, which the bridge resistors and Gear integration
had cured on the schematic; it came back with the drawn array's extraction
and the 64-clock settle, which moved the first trial from 4.3 us to 2.3 us.
Runs of the same decks to 2.6 us outside the sign-off stopped at the same
time as they stand and with 2 ns bridge edges, and lock_low at tt went
through with ngspice's rshunt at 1 Tohm (1 pA at 1 V on every node). Fix: the lock
deck sets rshunt=1e12. Whole lock benches with it (`signoff sim`, lock_low
at tt and lock_high at ff_hot) had run 34 CPU-minutes each without a
failure but had not reached their end when last read. In the CI run of
commit 9fe7df7 every lock run that was let finish (all six corners and two
mismatch samples of the low range) reached LOCK.

40. High range unsettled after stage 1 lost its park devices (fixed)
====================================================================

With stage 1's bootstrap capacitor tied straight to its pump node and the
previous start state, pce_high at tt (signoff sim, schematic, shunt match)
read one stage's windows as 26.66%, 26.41% and 26.21%, falling too slowly to
extrapolate, so the bench gave no figure; the low range settled at 8.10%
(pin 45.7%). Cause: the start state held stage 1's clamp-gate offset from
the switched bootstrap. Fix: the start state was generated again, after the
matches changed, on the extracted array (entry 38); pce_high then settled at
tt at 29.48% in the CI run of commit b54fdae.

41. CI stopped at its time limit (fixed in part)
================================================

The CI run of commit ffae8d1 was stopped at 7200 s while signoff/bayrex.toml
was still in its spec check. Cause: the CPU time of the sixteen
whole-circuit lock runs, not the extraction. Alone on the machine, 1.5 us of
the lock deck at tt took 209 s with the extracted array and 204 s with the
schematic array. With four to six runs sharing the machine, `signoff sim`
of lock_low at tt took 51 minutes to LOCK (15.1 us after EN) and lock_high
48 minutes (12.7 us), about 200 s per simulated microsecond at 40 ps, and then
11 minutes each for the three 900 ns PCE runs at 20 ps. Every low-range
trial scores worst, because the extracted array settles V_RF at 0.35 V to
0.47 V at counts 6 to 4 (200 kohm), around the 0.408 V lower threshold and
far under the 0.612 V upper one (entry 37), and in the high range counts 3
and 2 time out. Each run therefore lasts nearly as long as the limits allow, and
sixteen of them need about 950 run-minutes, about two hours on eight cores
before any other bench.

Fix taken: the lock deck's step is 60 ps, the PCE runs of the pce and lock
benches use 40 ps, the vmax bench 60 ps, and the lock benches are listed
first in the configuration so that they start first. The comparisons, all
at tt through `signoff sim` on the extracted array, are listed below.

* Lock deck, 60 ps against 40 ps: the same codes (6 and 1), scores and
  timeouts, except count 1's window in the high range (74 half clocks
  against 70). LOCK came 15.08 us after EN against 15.15 us in the low range
  and 13.55 us against 12.71 us in the high range, where count 3 recharged 15%
  more slowly (0.023 V/us against 0.027 V/us). The whole-circuit part took
  0.70 of the CPU time.
* PCE runs, 40 ps against 20 ps, one 900 ns window: counts 3, 2 and 1 in
  the high range read 5.086%, 9.571% and 29.415% against 5.192%, 9.597%
  and 29.390%, and counts 6, 5 and 4 in the low range 1.889%, 2.715% and
  3.457% against 1.939%, 2.761% and 3.479%. C_in read 0.623 pF against
  0.622 pF. The PCE ratio moved from 0.558 to 0.546 in the low range and
  stayed 1 in the high range.
* vmax, 60 ps against 40 ps: limiter_peak 1.7279 V against 1.7291 V, in
  0.71 of the time.

A coarser lock deck was tried at tt on the same tree. At 80 ps the whole
circuit took 0.7 of the 60 ps time, locked the same codes with the same
timeouts, and read count 1's window in the high range as 79 half clocks
(70 at 40 ps). At 100 ps it took longer than at 80 ps (26 and 29 minutes
against 22 and 24 for the low and high range, five runs sharing the
machine); the cause was not traced. Neither was taken: the high
range at ff_hot scored count 1 at 108 half clocks at 60 ps, close to the
128 that scores worst, and each coarser step lengthened that window. A
run of lock_high at ff_hot at 80 ps, alone on the machine, had not reached
LOCK after 23 minutes and was stopped, so 80 ps is not shown safe there.

Tried and not taken: a 64-clock recharge limit, which would have cut every
low-range lock run by 6 us, was reviewed and refused (design review,
section 4), because a count whose stages still wake up after un-parking
could be scored worst where it would cross the window. ngspice's device
bypass saved 4% and its KLU solver was slower. In 0.6 us of the lock deck
the kit's res_xhigh_po body expression took a quarter of the time (60.5 s
against 45.2 s with a linear body), which the kit's model sets.

CI with these cuts: the run of commit 9fe7df7 was stopped at 90 minutes,
when its first eight lock runs had taken 37 to 54 minutes each and the
last eight would have ended near 125 minutes, over the 120-minute limit.
State: open. The design's trials time out (rows of entry 35), and no cut
that keeps the lock runs' accuracy brings CI within its limit.

42. CI over its budget, second round (open)
===========================================

The landing CI of commit 6d2ac22 passed in 6727 s (112 minutes) on eight
cores, within the 120-minute limit and over the 80-minute budget of the
drawn array's stage of the work. The lock runs still dominate it (entry 41).

Fix taken: the three PCE runs that each lock bench makes after LOCK use
60 ps instead of 40 ps. At tt, on the extracted array, one 900 ns window read
1.802%, 2.628% and 3.404% for counts 6, 5 and 4 (40 ps: 1.889%, 2.715% and
3.457%; 20 ps: 1.939%, 2.761% and 3.479%) and 5.071%, 9.513% and 29.433% for
counts 3, 2 and 1 (40 ps: 5.086%, 9.571% and 29.415%; 20 ps: 5.192%, 9.597%
and 29.390%). Against 20 ps every count moved by 0.14 points or less, inside
the 0.2-point settling bound. The low-range ratio of the blind count 6 moved
from 0.546 to 0.529, and the high range stayed at 1. Run side by side with
about five runs sharing the machine, the three high-range runs took
8.5 CPU-minutes at 60 ps and 11.6 at 40 ps, which saves about 50 CPU-minutes
over the sixteen lock runs.

Tried and not taken: the lock deck at 80 ps at ff_hot. With about five runs
sharing the machine, lock_high had not reached LOCK after 40 minutes
(36 CPU-minutes), where the 60 ps run's whole-circuit part had taken
44 minutes with eight to nine runs sharing the machine. The coarser step
gives no saving at ff_hot.

The window thresholds stated in entries 41 and 37 and in the pending list
came from the plan's first divider ratios (0.9 and 0.8). As built the ratios
are 0.98 and 0.9, so the low range's window is 0.408 V to 0.612 V and the
high range's 0.444 V to 0.667 V; the texts are corrected. On the extracted
array counts 6 to 4 settle V_RF at 0.34 V to 0.46 V, so a low-range trial
either never reaches CMP_LO or never reaches CMP_HI, and scores worst.

The CI run of commit 0a3b8d0, with this cut and with the model, logic and
flow benches and two more faults added, ended with exit 0 and SIGNOFF OPEN
on both configurations after 153 minutes. The machine was slower than that
of the landing CI: sense at tt took 22.3 minutes against 15.6, and the lock
runs 49 to 63 minutes against 37 to 54. From the two speeds, the same tree
would need roughly 110 minutes on the earlier machine, an estimate that no
run has checked.

State: open. The budget needs the low range's trials to cross their window,
which needs the 0.25 pF less on RF of entry 37, part of the next rectifier
round (DR-15).

43. Low-range discharge switch too weak for a strong count (open)
=================================================================

The cocotb bench's low-range tie case sets up counts whose window takes
50 half clocks (22 pF, 200 kohm) and failed once the model's window was set
to the divider ratio as built (lower threshold 0.408 V). Against such a
count, the low range's discharge switch, 52 kohm at tt in the model's fit
(read at the middle of the window through bayrex_driver), holds V_RF only
4 mV under the lower threshold. The first trial starts from the count's
settled V_RF of 0.86 V and needs about 2.9 us to reach the threshold, so it
times out at 64 clocks and scores worst. The logic does what its rules say,
and the reference agrees with it.

Cause: the weak switch was sized so that V_RF undershoots the lower
threshold by less than 0.2 V once CMP_LO releases it (architecture
section 5), with no check of its strength against the array. A count that
charges 22 pF through the window in 50 half clocks delivers about 6 uA
there, close to the 8 uA that the switch sinks at 0.41 V. A low-range count
that converts near the specified 12% at -15 dBm would be stronger than that,
so the search would score it worst in its first trial.

State: open. The case stays in the bench as a listed miss. The extracted
array's low range is too weak for this to show in the lock runs (entry 37).
The switch needs sizing against the strongest count at the top of the
low range's power, with the undershoot bound kept, in the next rectifier
round; the lock_low bench with a working low range is the test.

44. Gear integration damped the RF in the lock runs (fixed)
===========================================================

The lock deck ran with Gear integration at 60 ps, chosen to ride through the
tap and park switching, while the pce benches ran trapezoidal. The lock
benches' PCE decks of the CI run of commit 0a3b8d0 (extracted array, tt,
one 900 ns window) were run again by hand with each method and step, and
showed how far Gear at 60 ps damped the RF and detuned the series matches.
Against trapezoidal steps of 20 ps (the reference):

* low range, counts 6, 5 and 4: 20 ps read 1.939%, 2.761% and 3.479%;
  Gear at 60 ps 1.132%, 1.733% and 2.378% (42%, 37% and 32% low, V_RF at
  count 4 0.391 V against 0.468 V); trapezoidal at 60 ps 1.802%, 2.628% and
  3.404% (entry 42); trapezoidal at 80 ps 1.677%, 2.491% and 3.304% (up to
  13.5% low); trapezoidal at 100 ps 3.126% at count 4.
* high range, counts 3, 2 and 1: 20 ps read 5.192%, 9.597% and 29.390%;
  Gear at 60 ps 4.391%, 8.350% and 27.444% (15%, 13% and 6.6% low);
  trapezoidal at 100 ps 4.809%, 9.176% and 29.398% (7.4%, 4.4% and 0% low).
* A coarse trapezoidal step shifts the resonance of a series match. The
  low range's match has a Q near 20, so it loses more there.

Each comparison is of the same single window, run from the same start
state; the window is not shown settled, so the figures compare the steps
and are not settled PCE figures. The 20 ps runs read the same six figures
as the 20 ps runs of entry 42, which checks the reduction and its sign.

Cause: Gear's numerical damping of a 900 MHz signal at 18 steps a cycle.
The whole-circuit runs therefore charged V_RF 7% to 42% more slowly than
the circuit does. The lock figures of earlier runs, and the gap between the
lock runs' V_RF and the pce benches' (entry 37), carry this error.

Fix taken: the lock deck runs trapezoidal at 80 ps in the low range and at
100 ps in the high range. There every count reads 5.0% to 13.5% low in the
low range and 0% to 7.4% low in the high range, against 32% to 42% and 6.6%
to 15% with Gear at 60 ps. Alone on the machine, 1 us of the lock deck at tt
took 66.9 s with Gear at 60 ps, 65.6 s trapezoidal at 60 ps, 52.3 s at
80 ps and 42.8 s at 100 ps, with 3.2 to 3.4 Newton iterations a step in
each. The whole-circuit run sets only the locked code; the PCE ratio comes
from the PCE runs after LOCK, which stay at 60 ps. The pce benches move from
40 ps to 60 ps, where every count of either range moved by 0.14 points or
less against 20 ps; at 100 ps the low range's count 4 read 0.35 points low
and the high range's counts 3 and 2 0.38 and 0.42 points low, over the
0.2-point bound. Trapezoidal at 60 ps in the low range (2.2% to 7.1% low)
was tried in a CI run of commit 067ac2b and stopped after 20 minutes: it
costs as much as Gear at 60 ps, and from the times of that run's benches
the whole run would have taken about 105 minutes, an estimate.

The tap and park switching ran through with the trapezoidal deck:

* By hand on the same CI run's lock decks, with the method and step
  replaced (100 ps, tt and ff_hot, both ranges): both ranges locked the
  same codes with the same timeouts as Gear at 60 ps. Count 1's window took
  70 half clocks at tt, as Gear did at 40 ps, against 74 with Gear at
  60 ps, and 102 at ff_hot against 108. The low range's trials still all
  time out.
* Through `signoff sim` on the extracted array, high range at 100 ps: code 1
  at ss_cold (window 54 half clocks) and in all five mismatch samples at tt
  (windows 63 to 75 half clocks), with a PCE ratio of 1.
* In the CI run of commit 7e55063 (low range 80 ps, high range 100 ps),
  all sixteen lock runs ran through. The low range locked count 6 with
  every trial timed out at every corner and in every sample (ratio 0.238
  to 0.708), as with Gear; LOCK came 15.74 us after EN at tt against
  15.08 us. The high range locked count 1 on its own trial everywhere
  (ratio 1). The lock runs took 25 to 40 minutes each with eight runs
  sharing the machine, and the whole CI run 103 minutes.

State: fixed for accuracy. The CI run stays over the 80-minute budget of
the drawn array's stage (entries 41 and 42): the lock runs still last as
long as the trials' limits allow.
