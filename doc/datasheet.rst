========================================================
BAYREX dual-range 900 MHz RF energy-harvesting rectifier
========================================================

1. Description
==============

BAYREX charges the storage node V_RF of a microcontroller's always-on
domain from a 900 MHz RF input, in SKY130. Six threshold-compensated
rectifier stages are connected in series, and one tap gate per stage puts
that stage's output on V_RF. The high range uses one to three stages behind
its own off-core L-match, and the low range four to six. On each rising EN a
search controller tries the range's three stage counts, times how fast
V_RF charges through a window just below its operating point, and locks the
fastest. A shunt limiter holds V_RF below the rating of the 1.8 V devices,
and VMAX, the higher of VDD and V_RF, keeps every n-well and park line
defined whichever supply is up.

.. figure:: bayrex_pce.png
   :width: 90%

   PCE against available power at tt, model curves for each count and the
   extracted array's points (section 5).

2. Pins
=======

Every digital pin is in the VDD domain. The core has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 14 16 28 42

   * - Pin
     - Type
     - Range
     - Function
   * - RF
     - analog input
     - 0 dBm at most through the high-range match
     - RF from the off-core L-match of the range in use
   * - VRF
     - analog output
     - 0 V to 1.5 V operating, limited below 1.98 V
     - storage node; off-core C_store of 22 pF (low range) or 1 nF (high range)
   * - VDD
     - supply
     - 1.62 V to 1.98 V
     - control rail, shared with the MCU logic
   * - VSS
     - ground
     -
     -
   * - VREF
     - analog input
     - 1.2 V
     - reference for the comparator window
   * - CLK
     - digital input
     - 32 MHz
     - search clock
   * - EN
     - digital input
     -
     - high enables the search blocks and starts a search on each rising
       edge; low resets the logic at once
   * - RANGE
     - digital input
     -
     - 0 selects the low range (four to six stages), 1 the high range (one
       to three stages)
   * - CODE[2:0]
     - digital output
     - 1 to 6
     - stage count in use
   * - LOCK
     - digital output
     -
     - high once a search has chosen its count

3. Operation
============

3.1 Search
----------

While EN is low the logic is held in reset, the comparators, ladder,
divider and bias are off, and the stage count is the range's largest (six
or three). After EN rises the logic waits for the range synchroniser to
fill and then 64 clocks for the analog blocks to settle. Each trial then
applies a count and closes the range's discharge switch until CMP_LO falls,
so V_RF starts below the window. The trial's score is the time from CMP_LO
rising to CMP_HI rising, in half clocks, because both comparators are
sampled on both clock edges. The counts are tried from the largest down, the
shortest score wins, and a tie goes to the larger count. The winning code is
applied, LOCK rises, and the search blocks are switched off.

The comparators see k.V_RF from a switched divider against 0.4 V and 0.6 V
from the ladder, so the window on V_RF is as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Range
     - k
     - CMP_LO switches at V_RF
     - CMP_HI switches at V_RF
   * - low
     - 0.98
     - 0.408 V
     - 0.612 V
   * - high
     - 0.9
     - 0.444 V
     - 0.667 V

A trial scores worst (128 half clocks) under the limits below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Phase
     - Limit
     - Ends early when
   * - settle, once after EN
     - 64 clocks
     -
   * - discharge
     - 64 clocks
     - CMP_LO falls
   * - recharge
     - 128 clocks
     - CMP_LO rises
   * - window
     - 64 clocks
     - CMP_HI rises

3.2 Limiter and supplies
------------------------

The shunt limiter runs from V_RF on its own bias, independent of EN. With
0 dBm in the high range, EN low and only C_store on V_RF, a V_RF rising from
below passes the clamp level before the limiter acts, because its enable
detector answers late. The vmax run (limiter_peak, at most 1.98 V, section 4)
starts V_RF at 1.5 V and ends at 3 us, before the peak, so it does not show
the peak at any corner. In run E the highest V_RF of each corner's run fell
at its last step. VMAX is the higher of VDD and V_RF,
from two cross-coupled pfets, and supplies the n-wells, the park lines and
the tap-gate drivers.

4. Electrical characteristics
=============================

Every row of the specification is listed below with its worst corner. The
source column says whether a figure comes from the extracted array (with the
other blocks as schematics), the schematic or the model, and which run made it.

.. list-table::
   :header-rows: 1
   :widths: 14 24 12 30 12 8

   * - Row
     - Conditions
     - Limit
     - Figure
     - Source
     - State
   * - sensitivity
     - low range, six stages, -17 dBm, V_RF held at 1.0 V
     - at least 10 nA
     - -120.6 nA at ss_cold, -78.7 nA at tt (extrapolated, still falling), 902 nA at ff_hot
     - extracted, D
     - missed
   * - pce_low
     - low range, -15 dBm into 200 kohm and 22 pF, best count
     - at least 12%
     - 3.29% at tt and 7.72% at ff_hot (four stages); not settled at ss_cold (four stages' last window 0.55%)
     - extracted, D
     - missed
   * - pce_high
     - high range, 0 dBm into 5.1 kohm and 1 nF, best count
     - at least 25%
     - 21.10% at ff_hot, 25.91% at ss_cold (not settled), 29.56% at tt (one stage); at tt, 1.62 V and 70 C the last window reads 24.59% (not settled)
     - extracted, D and F
     - missed at ff_hot, and fails at typical process, 70 C and 1.62 V
   * - leakage
     - RF off, V_RF held at 1.2 V, ff_hot
     - at most 100 nA
     - 2770 nA (count 1); array alone 3055 nA
     - extracted, D
     - missed
   * - lock_low
     - whole circuit with logic, -15 dBm
     - ratio at least 0.90
     - 0.238 at ss_cold, 0.529 at tt, 0.708 at ff_hot; count 6 locked with every trial scored worst
     - extracted, D
     - missed
   * - lock_high
     - whole circuit with logic, 0 dBm
     - ratio at least 0.90
     - 1.000 at every corner, count 1 (70 half clocks at tt)
     - extracted, D
     - met
   * - lock_low_mismatch
     - as lock_low, five mismatch samples at tt
     - ratio at least 0.90
     - 0.519 to 0.546, count 6 locked blind in every sample
     - extracted, D
     - missed
   * - lock_high_mismatch
     - as lock_high, five mismatch samples at tt
     - ratio at least 0.90
     - 1.000 in every sample, count 1 (63 to 75 half clocks)
     - extracted, D
     - met
   * - search_time
     - EN to LOCK, low range, tt
     - at most 20 us
     - 15.74 us
     - extracted, D
     - met
   * - control_current
     - VDD and VREF during a search, tt
     - at most 1.5 uA
     - 1.27 uA
     - extracted, D
     - met
   * - bias_startup
     - bias loaded by both comparators
     - at most 2 us
     - 0.80 us at ss_cold
     - schematic, D
     - met
   * - limiter_peak
     - high range, 0 dBm, EN low, only C_store
     - at most 1.98 V
     - 1.728 V at ss_cold and tt, 1.702 V at ff_hot, each the end of a run with V_RF still rising, not a peak
     - extracted, D and E
     - not shown
   * - model_agreement
     - model against the array, -10 dBm, low range
     - at most 3 points
     - 0.98 points at tt, 0.36 at ss_cold, 2.25 at ff_hot (single window, not shown settled)
     - model and extracted, D
     - met at tt and ss_cold; not shown at ff_hot, where the single window is unsettled and the settled error is larger, at the limit
   * - logic_bench
     - cocotb bench around the model
     - 0 failures
     - 0 failures in 285 checks; the two checks of the low-range tie case are a listed miss (section 6)
     - RTL, D
     - met
   * - logic_reset
     - Icarus, EN low with the clock running and stopped
     - 0 unknown outputs
     - 0
     - RTL, D
     - met
   * - flow_setup, flow_hold
     - sky130_fd_sc_hd, 32 MHz, slow and fast corners, 5% derate
     - slack at least 0 ns
     - setup 1.419 ns (slow), hold 0.101 ns (fast)
     - routed, D
     - met
   * - flow_route
     - detailed routing
     - 0 violations
     - 0
     - routed, D
     - met

The runs named in the table are these.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - What ran
   * - D
     - ``.ci/run`` on a clean clone of commit 7e55063, 2026-12-22 from 01:01 to
       02:44 UTC, exit 0 in 103 minutes; SIGNOFF OPEN on both configurations,
       every open item in the pending list; lock deck trapezoidal at 80 ps (low
       range) and 100 ps (high range), PCE runs at 60 ps
   * - A
     - ``.ci/run`` on a clean clone of commit 9fe7df7, started 2026-12-21 13:13 UTC
       and stopped 90 minutes in, after every bench but eight lock runs and the
       short benches had given its figures; lock deck Gear at 60 ps, PCE runs at
       40 ps
   * - C
     - ``signoff sim`` of one bench at one corner on the tree of commit 0a3b8d0,
       whose model, logic and flow benches are those of run D
   * - E
     - ``.ci/run`` on a clean clone of commit 8132a89, 2026-12-22 from 23:09 to
       23:52 UTC, exit 0; SIGNOFF OPEN on both configurations, with the figures
       of run D
   * - F
     - ``signoff sim`` of pce_high at tt with VDD at 1.62 V and 70 C
       (``--at vdd=1.62 --at temp=70``) on the tree of commit 7313ca3; count 1
       read 26.05% extrapolated with a settle gap of 1.46 points against 0.2

The lock rows are judged on the extracted array, which the specification
allows on the schematic. On the drawn array the low range settles V_RF near
the window's lower threshold, so every low-range trial scores worst and the
largest count is locked without a crossing. The rows still missed, with
their attempts, are listed in the design failures document, entry 35.

5. Behavioural model
====================

The behavioural model (``bayrex/model.py``) treats the array as N equal
stages, each adding V_boost = V_a - V_th - N^(3/5) V_ov to V_RF, with the
pin amplitude V_a set by the 50 ohm source, the range's series L-match and
the array's R_in and C_in. The BAYREX behavioural model document gives its
equations and fit. The model bench fits the low range at every corner from
two runs of the extracted array with V_RF held, and reads the comparator's
offset, delay and a jitter estimate from ``.noise`` (ngspice has no periodic
noise analysis, so the jitter is an estimate). It then runs the extracted
array at -10 dBm at the model's best count and prints the difference of the
two PCE figures. The fit of both ranges that the logic bench reads is
``bayrex/model_fit.json``, written by ``make model-fit``.

The model's figures at each corner are given below (run C). The single
transistor window is not shown settled, and V_RF fell through every run, so
the settled error is larger than printed. At ff_hot it lies at the limit, so
agreement within 3 points is not shown there.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - model_agreement, -10 dBm, low range (points)
     - 0.98
     - 0.36
     - 2.25
   * - best count at -10 dBm
     - 5
     - 4
     - 6
   * - high range, one stage, 0 dBm: model PCE
     - 27.6%
     - 25.7%
     - 20.0%
   * - low range, four stages, -15 dBm: model PCE
     - 5.09%
     - 3.06%
     - 7.09%
   * - high range, one stage: model window (array, run A)
     - 56 (74)
     - 40 (59)
     - 87 (108)
   * - comparator offset, one sigma
     - 8.7 mV
     - 8.8 mV
     - 8.7 mV
   * - comparator delay, 10 mV overdrive
     - 170 ns
     - 205 ns
     - 136 ns
   * - jitter estimate from .noise
     - 7.6 ns
     - 9.9 ns
     - 9.9 ns

The model picks one stage in the high range at every corner, with no wrong
lock in 2000 draws of offset, jitter and clock phase. In the low range at
-15 dBm it scores every count worst and locks six stages, as the extracted
array does. It is fitted at one count and one power per range, so the PCE
sweep away from -10 dBm (low range) and 0 dBm (high range) is an
extrapolation that has not been compared with the array, and at -15 dBm in
the low range the model reads 5.09% where the extracted array read 3.34%
in run A (3.29% in run D, at 60 ps). The array's windows in the table above
are from run A, whose lock deck used Gear at 60 ps; run D's trapezoidal
deck read 70, 54 and 102 half clocks (design failures, entry 44).

.. figure:: bayrex_charge.png
   :width: 90%

   Window time of each count at tt, model and extracted array (run A).

The circuit fault ``tests/cases/fault_discharge_gate_on_vrf.patch`` ties
the high-range discharge switch's gate to V_RF. The model bench catches
it: with ``signoff sim`` of the model bench on a patched copy of the tree
of run C, at tt, pce_error_pp read 5.25 points (model 7.51%, extracted
array 2.26%), and in run D the fault check caught it.

6. Search logic sign-off
========================

The search logic (``rtl/bayrex_search.sv``) runs in ngspice through d_cosim in
the lock benches, and is signed off as logic by three benches, each run once
with no process corner.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Bench
     - What it does
     - Figure (run C)
   * - logic_bench
     - cocotb on Icarus. V_RF is integrated from the model's source for the
       applied count, the discharge switch and the range's load, at tt,
       ss_cold and ff_hot in both ranges, and the comparators switch with
       the model's offset, delay and jitter (fixed seed). Each trial's score,
       the locked code, LOCK and the phase limits are checked against a
       separate reference of the search rules, with directed cases for each
       time-out, a tie, a range change and EN falling in a window.
     - 0 failures in 285 checks; the two checks of the low-range tie case are a listed miss (section 6)
   * - logic_reset
     - Icarus. Every flip-flop starts unknown, EN is held low with the
       clock running and then stopped, and EN falls during a discharge and
       during a window. Every output bit is sampled every 5 ns.
     - 0 unknown outputs
   * - flow
     - The stock OpenROAD flow on sky130_fd_sc_hd at 32 MHz, repaired at the
       slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) corners, then
       timed with one corner loaded at a time and a 5% derate. EN, RANGE,
       CMP_LO and CMP_HI are asynchronous and enter synchronisers. Every
       output settles within 10 ns of a clock edge and within 5 ns of a pin
       change on the paths that bypass the registers.
     - setup slack 1.419 ns (slow), hold slack 0.101 ns (fast), no routing
       violations

The kit's Liberty has no 1.62 V or 0 C view, so the flow's slow corner is
1.60 V at -40 C, which is slower than any point of the rail and
temperature range. The lock-flag fault (``tests/cases/fault_lock_out_of_reset.patch``)
leaves the lock flag out of the reset and is caught by logic_reset.

One directed case of logic_bench fails and is kept as a listed miss that
is not counted in its figure. Its low-range tie sets up two counts whose
window takes 50 half clocks. Against such a count the low range's discharge
switch (52 kohm in the tt fit) holds V_RF only 4 mV under the 0.408 V lower
threshold, so the first trial needs about 2.9 us to discharge, times out at
64 clocks and scores worst. The logic acts as its rules say, and the case
shows that a low-range count converting near the specified 12% would be
scored worst in its first trial (design failures, entry 43).

7. Layout
=========

The rectifier array is drawn by ``layout/bayrex_array.py`` from the kit's
devices, stages in a row with the RF spine along the bottom and the buses
and tap-gate controls along the top. It is clean in the kit's KLayout DRC
deck and Magic's full rules, matches its schematic in Netgen, and is
simulated from Magic's capacitance-only extraction.

.. figure:: bayrex_array.png
   :width: 90%

   Drawn rectifier array (``make picture``).
