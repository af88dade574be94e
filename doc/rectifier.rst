======================
BAYREX rectifier array
======================

1. Stage
========

Each stage is a Dickson voltage doubler: a coupling cap_mim_m3_1 from RF to
the pump node X, a clamp pfet_01v8_lvt from IN to X and a rectifier
pfet_01v8_lvt from X to OUT, both at L = 0.35 um with their n-wells on OUT.
The compensation moves quasi-static gate nodes held on cap_mim_m3_1, so no
pass gate is swung at RF rate by a small device.

The rectifier gate is V_AUX (GR), held on a MIM to OUT. A replica
pfet_01v8_lvt of the pass length, diode-connected from OUT, restores GR
towards one replica threshold below OUT in the negative phase. In the
positive phase an nfet_01v8_lvt gated by X draws the replica's current from
GR through a res_xhigh_po section (about 15 Mohm at tt) to the stage's park line,
which is at VSS while the stage runs. At the boundary X = OUT the pass
device then sees the replica's V_SG, so its reverse current is the sink
current (tens of nA) times the width ratio (24 for a 24 um stage) at every
corner. No static path runs from OUT to IN: the sink current flows from OUT
to VSS, about 40 nA per branch at tt, against a low-range load of 4.4 uA.
A quarter of that length (about 0.15 uA per branch) loaded the chain so
much at -17 dBm that the sensitivity bench read a net current out of V_RF
at ss_cold.

The clamp gate GC rides on X through a bootstrap MIM (CB), and its
positive peaks are held by a small pfet (MPK) at a second reference GH,
which a four-times-wider replica sets somewhat above GR. A mirror (MPL) as
wide as that replica feeds GC the GH current, so the peak settles on MPK at
a set current within about a microsecond at 0 dBm (at a tenth of the
current it crept for microseconds; design failures, entry 32). GC therefore swings with X a reduced
threshold below it, and the clamp is compensated by less than the
rectifier. A clamp gate held at GR drove the clamp backwards at its
positive peaks at ff_hot, and with no lift current the clamp gate crept
down for tens of microseconds.

Stage 1 has, in parallel, a wide slice (bayrex_wide) of 64 um for the high
range. Its clamp gate peaks are held one small threshold above its n-well,
because with the 1.3 V swing of 0 dBm the rectifier's forward drop at the
peaks would otherwise drive a replica-referenced clamp backwards (rectifier
efficiency 26% against 33% in the exploratory runs). Its IN and OUT belong
to the running narrow slice, so its n-well is switched from OUT to VMAX when
it is parked and held there by a 0.8 pF cap_mim_m3_1.

2. Parking
==========

A parked stage has its park line (PK) at VMAX and its complement (PKB) at
VSS. The sinks then end on VMAX and carry nothing, and weak high-threshold
pull-ups (0.42/4 um) take GR, GH and GC to VMAX. The pull-ups are weak on
purpose: a parked pump node still swings with RF, and a strong pull-up
against its coupling turns the coupling current into loss (about 12 uW
per parked stage at -15 dBm with 1 um pull-ups).

The park devices of stages 2 to 6 are a block of their own (bayrex_park),
which the array adds beside each of those stages. Stage 1 is never parked,
so it has none: its bootstrap MIM is tied to its pump node, its sinks end on
VSS, and no pull-up or switch sits on a node that swings below VSS at 0 dBm.

The bootstrap MIM of a parkable stage is joined to X through a transmission
gate (nfet and pfet_01v8_lvt of 2 um) that opens when the stage is parked.
At 0 dBm a parked pump node swings about 2.5 V peak to peak; with CB still
coupled, the clamp gate followed it, the parked clamp conducted, and the
parked stages pumped about 0.65 mW into VMAX in the exploratory chain runs
(count 1). With the gate open, GC stays at VMAX and the parked pump node
floats: its positive peaks are held by its junctions to OUT, its devices
stay off, and it draws no power.

The parked pump node is not held, against the plan's rule for DR-12. It
swings from about 2 V below VMAX to 0.4 V above it, so the terminal pairs
of its parked devices see up to about 2.8 V. Holding it costs
(w C_c V)^2 R_on / 2 in the hold switch, about 40 uW per stage at 0 dBm
for a 0.45 pF coupling capacitor and 5 ohm, which no practical switch
reaches. The stress stays an open item.

3. Array
========

The table gives the array as built.

.. list-table::
   :header-rows: 1

   * - Stage
     - Pass width (um)
     - Coupling MIM (um)
     - Bootstrap MIM (um)
     - Output MIM (um)
     - Runs in
   * - 1 narrow
     - 24
     - 25
     - 15
     - 25
     - every count
   * - 1 wide
     - 64
     - 40
     - 25
     - 30
     - high range
   * - 2, 3
     - 24
     - 25
     - 15
     - 25
     - counts 2 and up
   * - 4 to 6
     - 16
     - 15
     - 10
     - 20
     - low range

Stages 2 and 3 have no wide slice. Each parked wide slice adds about
0.16 pF to the low-range C_in (0.33 pF to 0.50 pF with the slice of stage
1 alone), and the high range converts best at one stage, so counts 2 and
3 run on narrow slices and convert less. The ports PW2, PW3 and their
complements are kept and have no load.

T1 to T3 are each a 40/0.15 um nfet_01v8 beside an 80/0.35 um
pfet_01v8_lvt, and T4 to T6 a 4/0.15 um nfet beside a 4/0.35 um
pfet_01v8_lvt (design failures, entry 32).

4. Match
========

Each range's L-match puts its Q = 30 inductor in series from the 50 ohm
source and uses the array's C_in as the shunt element. The inductor's loss
is then its series resistance, where an inductor from the pin to ground sat
beside R_in as a parallel loss of Q X_L. With the pin's series equivalent
R_s = R_in / (1 + (w R_in C_in)^2), a shunt capacitor is added only where
R_s is still above 50 ohm, until the shunt susceptance B gives

    B = sqrt(G/(50 - r) - G^2),  G = 1/R_in,  X_L = B / (G^2 + B^2),  r = X_L / 30

Where R_s is already below 50 ohm, the inductor only resonates C_in
(X_L = w R_in^2 C_in / (1 + (w R_in C_in)^2)) and the source sees
R_s + r. The values are set from the R_in and C_in that the extracted array
shows at tt for the range's best count, and the benches' rf_low.inc and
rf_high.inc give them.

5. Window
=========

The divider puts the comparators' 0.4 V and 0.6 V thresholds at 0.41 V to
0.61 V of V_RF in the low range (k = 0.98) and 0.44 V to 0.67 V in the high
range (k = 0.9). The low range's best count settles near 0.8 V, and V_RF
recharges through the window with a time constant of about 2.4 us (22 pF
against 200 kohm in parallel with the rectifier's output resistance), so a
window at k = 0.9 (up to 0.67 V) took more than 64 clocks.

6. Layout
=========

The array is drawn by layout/bayrex_array.py, which has Magic's device
generators draw each distinct device of the kit and places and wires them
with klayout.db (``make layout``). The wide slice and stages 1 to 6 stand
in a row of seven columns, each slice in one orientation. The RF spine, a
6 um metal3 strap, runs along the bottom edge, and each coupling MIM's
bottom plate is part of it, with nothing drawn under the plates. The tap
gates sit at the top of their stage's column under the VSS, VMAX, V_RF and
stage-output buses, and every port is a labelled pin on metal in the top
cell. Each 2720 um sink is 16 straight res_xhigh_po segments of 170 um in
series (the wide slice's 340 um, two), and every MOS device has its own
guard ring tied to its body net. The core is 510.7 um by 298.6 um.

.. image:: bayrex_array.png
   :width: 100%

Magic extracts the layout with capacitance only (``signoff extract``), and
``make extract`` then writes the netlist that the benches simulate
(layout/merge_extracted.py). It joins each sink's segments into one
resistor of their summed length, splitting the capacitance of each joint
equally between the sink's two ends, and merges the parallel fingers of
each wide device into one instance with m, so that the kit's mismatch is
drawn once for the whole device. Each res_xhigh_po instance is evaluated at
every time step, and the raw extraction (194 resistor segments, 154
transistor fingers) ran 100 ns of the high-range PCE deck at tt in 143 s
of CPU, against 28 s for the schematic and 26 s for the merged netlist
(single ngspice runs outside the sign-off). The merged netlist's output
power over that run was within 1.3% of the raw extraction's. signoff
checks that the merged netlist matches the schematic.
