=====================
BAYREX design review
=====================

1. Review table
===============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below names the failing case, its
severity, the fix taken into the design, and the bench or test that covers
it. Entries DR-1 to DR-8 come from the first review of the plan; entries
R2-1 to R2-4 come from a second reading of the plan and the specification;
entries DR-9 to DR-14 come from the review of the revised plan after the
first circuit was measured.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 34 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - A 0.4 V to 0.6 V window on V_RF ranks the counts near 0.5 V, far
       below the operating point, and locks one stage in the high range
       (PCE ratio 0.52) and four in the low range (0.73).
     - serious
     - The comparators see k.V_RF from an EN-gated, capacitively
       compensated res_xhigh_po divider, k = 0.9 in the low range and 0.8
       in the high range. A count that cannot reach the window scores worst
       and a tie goes to the larger count.
     - lock_low, lock_high (every corner); divider bench
   * - DR-2
     - Stages 1 to 3, sized for the high range, put 0.6 to 0.84 pF on RF in
       the low range, so the loaded Q of the pin sets the match loss.
     - serious
     - Match designed per range from the printed R_in and C_in, MIM bottom
       plates and pin wiring carried as estimated loads. The split of
       stages 1 to 3 into a small and a wide slice is not built yet.
     - pce_low, pce_high (rin_kohm, cin_pf); sense
   * - DR-3
     - Whole-clock quantisation at both ends of a trial lets a count 13%
       slower tie the best one (ratio 0.88).
     - serious
     - CMP_LO and CMP_HI are synchronised on both clock edges, so scores
       have half-clock resolution.
     - test_search.py (trials half a clock apart, both orders); lock rows
   * - DR-4
     - After a discharge undershoot the recharge eats the 64-clock trial
       limit at ss_cold, so every trial scores worst.
     - serious
     - The 64-clock window counts from CMP_LO rising. Discharge (64 clocks)
       and recharge (128 clocks) have limits of their own. Discharge
       switches sized per range.
     - test_search.py (each limit); lock rows at ss_cold
   * - DR-5
     - With CLK stopped, EN resets nothing, so an arbitrary code or a held
       discharge survives.
     - serious
     - EN is an asynchronous reset of every flip-flop, released through a
       synchroniser. DIS and the analog enable are gated with the raw EN.
       Out-of-range codes decode to the range's largest count.
     - test_search.py (reset with the clock stopped); clkstop
   * - DR-6
     - Nothing limits V_RF at 0 dBm with a light load, and it rises past
       the 1.8 V devices' rating.
     - serious
     - bayrex_limit, a shunt from V_RF with its own detector.
     - vmax (limiter_peak)
   * - DR-7
     - With VDD absent, the unpowered drivers close every tap and tie wells
       to the dead rail, and RF power flows into the MCU rail.
     - serious
     - VMAX, the higher of VDD and V_RF, feeds the tap and park drivers,
       which fall back to T6 closed and nothing parked.
     - novdd
   * - DR-8
     - The whole-circuit lock runs do not fit the CI time.
     - serious
     - The whole-circuit run ends at LOCK, PCE comes from array-only runs,
       and search_time and control_current are read from lock_low. The run
       time is still over the CI aim (see the README).
     - measured CPU times in the README
   * - R2-1
     - With the 200 kohm load connected, the best low-range count crosses
       0.6 V to 0.9 V in about 70 clocks or never, so every trial times out
       and six stages lock blind.
     - serious
     - Loads stay connected in the lock benches; k = 0.9 in the low range.
       The lock benches print the number of trials that timed out, and the
       project rows lock_low_timeouts and lock_high_timeouts fail when all
       three do. They fail today at every corner, because the rectifier
       does not reach the window, and stay in the pending list.
     - lock_low, lock_high
   * - R2-2
     - The first trial can start before the comparators are awake and win
       with a near-zero score.
     - serious
     - 128 settling clocks. DIS is cleared on the low level of CMP_LO. The
       lock benches start V_RF above the window at tt and ff_hot and below
       it at ss_cold.
     - test_search.py; lock rows
   * - R2-3
     - With V_RF close to VDD both VMAX selectors are off and VMAX sags
       under its load until wells are forward-biased.
     - serious
     - VMAX carries no static load: the limiter runs from V_RF and the
       drivers are CMOS. A bench sweeps V_RF through VDD. Leakage of the
       parked stages and drivers still sags VMAX by 161 mV at ss_cold, so
       the case stays open in the pending list.
     - vmax_track (vmax_tracking)
   * - R2-4
     - At 0 dBm a parked pump node swings about 3 V peak to peak, and the
       voltage across 1.8 V devices exceeds their rating.
     - serious
     - Not fixed yet. The check of every device's terminal voltages at
       0 dBm for every count is not built and stands in the pending list.
     - pending
   * - DR-9
     - The first-cut stage converts 1.8% of the pin power in the low range
       and 6.1% in the high range, less than a diode connection of the same
       devices.
     - serious
     - Partly fixed. The stage now holds its rectifier gate on a V_AUX MIM
       one replica threshold below OUT, with the replica current drawn in
       the positive phase by an nfet gated by the pump node, and a
       bootstrapped clamp gate; stage 1 has a 64 um wide slice for the high
       range (doc/rectifier.rst, failure notes 15 to 17, 24 and 32). The
       high range reaches the 25% row at tt and misses it at ff_hot; the
       low range stays short at every corner (README results).
     - pce_low, pce_high (pin_pct, rect_pct); failure notes 15 to 18, 24,
       32
   * - DR-10
     - The sensitivity figure is printed with its sign inverted and read
       before it settles.
     - serious
     - Fixed. The bench reads +i(Vhold) over three 1.5 us windows and
       extrapolates the settled current; a project row bounds the gap at
       0.5 nA. The PCE benches start the stage nodes from a generated
       settled state (benches/start_state.py) and read three 200-cycle
       windows after 0.7 us, with a 0.2-point row.
     - sense, sense_m20 (sense_settled); pce_low, pce_high
       (pce_low_settled, pce_high_settled); test_measure.py
   * - DR-11
     - The plan's divider ratio puts the low-range window above the
       settled V_RF.
     - serious
     - The ratios are now 0.98 (low) and 0.9 (high), chosen from the
       settled V_RF of the best counts (about 0.8 V and 1.1 V at tt) and the
       recharge time constant, so the window tops are 0.61 V and 0.67 V
       (failure note 27). The lock benches print locked_timeout, and a
       project row fails when the locked count's own trial timed out.
     - divider (divider_ratio_low, divider_ratio_high); lock_low, lock_high
       (lock_low_informed, lock_high_informed)
   * - DR-12
     - Parked pump nodes overstress their devices in the high range.
     - serious
     - Open. The device-stress bench is built and reads 2.95 V at tt on the
       first-cut array (stage 1's clamp-gate pull-up, EN low, three stages,
       unloaded). It has no row in the sign-off yet because it costs about
       36 CPU-minutes a corner. Holding parked pump nodes at VSS was tried
       in the integrated array (failure note 18) and costs about 0.3 mW at
       0 dBm in the switches.
     - stress bench (signoff sim), pending item device_stress
   * - DR-13
     - Parked wide slices take most of the low-range C_in budget.
     - serious
     - Stage 1 alone has a wide slice; each parked slice adds about
       0.16 pF, and the low-range C_in is 0.55 pF with it. Counts 2 and 3 of
       the high range run on narrow slices and convert less, which the
       search sees. The parked slice's n-well is switched to VMAX (failure
       note 26).
     - pce_low (cin_pf); pce_high (pce2_pct, pce3_pct)
   * - DR-14
     - The measured CI time is three times its aim.
     - serious
     - Partly fixed. Each resistor section is one res_xhigh_po instance
       (the divider bench went from 50 s to 21 s at tt), the whole-circuit
       decks save only what they write, and bench CPU times are recorded
       in the README. The lock runs still last until every trial crosses
       or times out; the CI rehearsal of commit 041438f took about 73
       minutes on eight cores.
     - README bench times; CI run time

2. Review of the revised rectifier
==================================

The replica-compensated stage, the wide slice, the parking without pump-node
holds and the new divider ratios (doc/rectifier.rst) change the plan's
sections 4.1 and 4.2, so they were reviewed by a reviewer who saw only the
specification, the plan and the revised rectifier document. The review ran
while the design was being finished rather than before it. The reviewer's
figures come from its own schematic decks (ideal sources for VMAX and the
park lines, its own match sized from its own R_in and C_in), not from the
project's benches. Every finding below is open in this version.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 34 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RV-1
     - RF off, V_RF held at 1.2 V, ff_hot: 1.75 uA at count 1. The
       rectifier sits at the replica's V_SG, the clamp near V_SG = 0 across
       1.2 V, and the sinks stay on because their gate X sits at 1.2 V.
     - serious
     - Open. The pass devices must be turned off when no RF is present,
       which needs the RF presence detector; a clamp of L = 1 um alone
       still reads 127 nA.
     - leak (leakage); pending item rf_detector
   * - RV-2
     - Low range, tt, count 4: R_in 8.4 kohm and C_in 0.53 pF, so about 40%
       of the power reaches the pin and PCE settles at 8.4%. The plan's
       match share takes only the larger Q and overstates.
     - serious
     - Open. R_in must come down before the match is sized; the budget is
       to be recomputed with the exact share (1/R_in)/G.
     - pce_low (pin_pct, rin_kohm)
   * - RV-3
     - Sensitivity at ss, 0 C, 1.62 V: -64 nA. In stages 3 to 6 the pump
       node never falls below the sink nfet's threshold, so the sinks draw
       current in both phases.
     - serious
     - Open. The project bench does not settle at ss_cold (836, 635,
       443 nA over three 1.5 us windows). The sinks need a gate that swings
       below threshold, or a source above VSS in the upper stages.
     - sense (sensitivity)
   * - RV-4
     - Low-range trial at k = 0.98: from 0.41 V, V_RF reaches 0.548 V at 64
       clocks and settles at 0.722 V, so the trial scores worst and the
       tie rule locks six stages.
     - serious
     - Open. A crossing within 64 clocks needs a settled V_RF of about
       0.78 V at the worst corner, or a window at most 0.2 V wide (failure
       note 27).
     - lock_low (lock_low_timeouts, lock_low_informed)
   * - RV-5
     - High range, 0 dBm, count 1, tt: stage 1's clamp gate falls to
       -0.98 V, and its park pull-up and bootstrap switch see 2.6 V to
       2.8 V; at count 3 with V_RF at 1.9 V the top stage's sink nfets see
       2.8 V from gate to source.
     - serious
     - Fixed in part. Stage 1 has no park pull-ups or bootstrap switch
       (DR-16). The top stage's sinks still need a raised source or a
       cascode. The stress bench has not been run on this array.
     - stress bench; pending item device_stress
   * - RV-6
     - Low range, count 4: the parked wide slice's clamp gate peaks at
       2.06 V against its IN at VSS (2.2 V at ff_hot).
     - moderate
     - Open. The parked wide slice's clamp gate is to be held below VMAX,
       or its bootstrap switched as in the narrow stages.
     - stress bench; pending item device_stress
   * - RV-7
     - At 0 dBm stage 1's pump node falls to -0.81 V at tt, so the n+
       diffusion of its bootstrap switch injects into the substrate (5 uA
       at -0.7 V, 224 uA at -0.87 V at ss_cold, one-device check).
     - moderate
     - Fixed. Stage 1 has no bootstrap switch (DR-16), so no n+ diffusion
       sits on its pump node. The parked stages' switches remain, on pump
       nodes that stay above VSS while parked.
     - LVS of the drawn array (stage 1's device list)
   * - RV-8
     - Low range, ff_hot: VDD feeds 1.6 uA into OUT1 through the parked wide
       slice's pull-ups and the leakage of its replica and lift mirror
       (0.13 uA at tt), which the PCE and sensitivity benches count as
       harvested.
     - moderate
     - Open. The lock bench agrees: 3.2 uA from VDD during the low-range
       search at ff_hot against 1.0 uA at tt. The parked slice's gates must
       not reach OUT1.
     - lock_low (ictl_ua at ff_hot); pce_low at ff_hot

3. Review of the landed tree
============================

The landed tree was read as a design review after three landings of the
rectifier work, with runs of the project's benches through ``signoff sim``
on a clean clone. Its six findings come with the fixes below. The rows that
DR-15 names stay pending until the whole specification is built.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 34 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-15
     - Every running stage draws two 15 Mohm sinks from its output, and the
       sink nfets stay on with or without RF. RF off, V_RF at 1.2 V,
       ff_hot, count 1: 2735 nA. At -17 dBm, ss_cold, six stages do not
       hold 1.0 V (about -14 nA extrapolated).
     - serious
     - None in this round. The rows stay pending with their attempts
       (design failures, entry 35), and the next rectifier round keeps no
       compensation current that flows without RF.
     - leak, array_leak and sense at every corner
   * - DR-16
     - Stage 1 is never parked but carries park pull-ups and a bootstrap
       switch, overstressed at 0 dBm and injecting into the substrate.
     - serious
     - The park devices are a block of their own (bayrex_park) that the
       array adds to stages 2 to 6. Stage 1 ties its bootstrap plate to
       its pump node and its sinks to VSS, and is drawn without them.
     - LVS of the drawn array; pce_high, pce_low and sense
   * - DR-17
     - The crossed-corner runner wrote its own model header and held the
       figures to the rows' bounds itself.
     - serious
     - The crossings are corners of a configuration outside signoff/ that
       includes the project's, run through ``signoff sim`` by
       ``make crossed``. The table copies signoff's verdicts, and the
       runner's header, figure reading, judging and their tests are gone.
     - make crossed (doc/crossed.rst)
   * - DR-18
     - The planted circuit fault aims at the sensitivity row, which is not
       met at every corner, so it can never be caught.
     - serious
     - The fault stays, listed as a miss. A divider fault (the upper
       section's length digits transposed) aims at divider_ratio_high, and
       a layout fault (the well ties' via left off) at LVS of the drawn
       array.
     - signoff fault check
   * - DR-19
     - CI took 70 to 99 of its 120 minutes before the drawn array, the
       model and the flow were added.
     - serious
     - The search settles for 64 clocks in place of 128 (2 us less in
       every lock run and in search_time), and the drawn array is simulated
       from its extraction with each sink's segments and each device's
       fingers merged, which simulates as fast as the schematic where the
       raw extraction was five times slower. The lock deck runs at 60 ps
       and the PCE runs at 40 ps, each compared at tt with the finer step
       (design failures, entry 41). Each bench's CPU time is in the
       README.
     - CI run time; README bench table
   * - DR-20
     - Both L-matches put the inductor from the pin to ground, where its
       Q = 30 loss sits beside R_in (5.1 kohm against 5.6 kohm in the low
       range), so 46% of the available power reached the low-range pin.
     - serious
     - Both matches take the series-inductor form, with the array's C_in
       as the shunt element and no shunt capacitor, sized from the R_in and
       C_in of the extracted array at tt. In the high range a sweep found
       0.1 pF of shunt capacitance no better than none.
     - pce_low and pce_high (pin_pct) at every corner; vmax (limiter_peak)
   * - DR-21
     - The lock deck integrated with Gear at 60 ps, which damps a 900 MHz
       signal: against trapezoidal steps of 20 ps its PCE windows read 32%
       to 42% low in the low range and 6.6% to 15% low in the high range,
       so the whole-circuit runs charged V_RF too slowly and every trial's
       score was judged on a weaker array than the circuit.
     - serious
     - The lock deck integrates trapezoidally at 80 ps in the low range
       (5.0% to 13.5% low) and 100 ps in the high range (0% to 7.4% low),
       in 0.78 and 0.64 of the CPU time; the pce benches run at 60 ps, where
       every count moves by 0.14 points or less (design failures, entry 44).
     - lock_low and lock_high at every corner and in the mismatch samples
   * - DR-22
     - The documents claimed a limiter peak, a settled pce_high at
       ss_cold, pce_high missed only at ff_hot, and model_agreement met at
       ff_hot.
     - moderate
     - Each is marked not shown, not settled or failed, in words.
     - datasheet section 4

4. Review of a shorter recharge limit
=====================================

A recharge limit of 64 clocks in place of 128 was proposed to shorten the
lock runs and the worst-case search, with the argument that a count unable
to recover the discharge undershoot (under 0.2 V) in 64 clocks cannot cross
the window (0.22 V in the low range, 0.25 V in the high range) in 64 clocks
either. A reviewer who saw only the specification and the revised plan
worked cases through it. The change was not taken. The findings and their
dispositions are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 34 20

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RC-1
     - The plan's typical trial gives the recharge 40 clocks against a
       30-clock window, so a 64-clock recharge limit fails any count whose
       window is longer than 48 clocks. At ss, 1.62 V, 0 C a best count
       with a 50 to 64 clock window would score worst, and a three-way tie
       locks the largest count.
     - serious
     - The recharge limit stays 128 clocks.
     - search_tb (recharge limit case); lock_low and lock_high scores
   * - RC-2
     - A count whose stages were parked wakes up with time constants near
       2 us, so its charging rate rises during the recharge and the
       argument that the rate only falls does not hold.
     - moderate
     - The recharge limit stays 128 clocks.
     - lock_low and lock_high at every corner
   * - RC-3
     - If DIS were released on a falling edge of CMP_LO, a trial that
       starts with V_RF already below the window would hold DIS for its
       whole 64 clocks and pull V_RF to 0 V.
     - moderate
     - None needed. The logic releases DIS on the synchronised level of
       CMP_LO, so such a trial is released at once.
     - search_tb (no discharge when already below the window)
   * - RC-4
     - With the present limits the search is bounded at 64 + 3 x 256 + 4
       = 836 clocks (26 us), over the 20 us of the search_time row.
     - minor
     - None in this round. The row is judged at tt, where the low range
       locks 15.1 us after EN with every trial timed out (lock_low, 60 ps
       step, design failures, entry 41). A bound within 20 us needs a
       limit from the release to CMP_HI and is weighed with the next
       rectifier round.
     - lock_low (search_time)
   * - RC-5
     - The discharge undershoot below 0.2 V has no delay budget and no
       bench that prints it.
     - minor
     - None in this round. In the lock runs at tt (40 ps) V_RF stood at
       0.370 V to 0.397 V when DIS was released, against the high range's
       0.444 V threshold, and at 0.360 V against the low range's 0.408 V,
       undershoots of 0.05 V to 0.07 V and 0.05 V.
     - lock_low and lock_high waveforms
