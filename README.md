# BAYREX

BAYREX is a dual-range 900 MHz RF energy-harvesting rectifier for the
always-on domain of a microcontroller, designed at transistor level in SKY130.
Six threshold-compensated rectifier stages charge the storage node V_RF from
the RF pin. One tap gate per stage selects how many stages drive V_RF: one to
three in the high range and four to six in the low range. On each rising EN
a small search controller tries the range's three stage counts, times how
fast V_RF charges through a window just below its operating point, and locks
the fastest. A shunt limiter holds V_RF below the 1.8 V devices' rating, and
VMAX, the higher of VDD and V_RF, keeps every well and park line defined
whichever supply is up.

## 1. Block diagram

```
 50 ohm    off-core     RF  +----------------------------------------------+  VRF     off-core
 source -- L-match ---------| stages 1..6, tap gates T1..T6, park switches |--+----- C_store, load
           (per range)      +----------------------------------------------+  |
                                   ^ TN/TP[6:1], PK/PKB[6:2] (VMAX domain)    +-- bayrex_limit
                            +------+--------+  DISL/DISH +-----------+        +-- bayrex_vmax
                            | bayrex_driver |----------->| discharge |--------+
                            +------+--------+            +-----------+        |
                                   ^                                          |
 CLK, EN, RANGE ----------> +------+----------+ CMP_LO  +-------------+  k.VRF  +---------+
 CODE[2:0], LOCK <--------- | bayrex_search   |<--------| 2 x         |<--------| divider |<-+
                            | (SystemVerilog) | CMP_HI  | bayrex_comp |         | k 0.9/0.8
                            +-----------------+         +------+------+         +---------+
                                                               ^ 0.4 V, 0.6 V
                             VREF 1.2 V ---> bayrex_ladder (res_xhigh_po)
                             bayrex_bias (beta multiplier, start-up) ---> comparators
```

## 2. Results

The table below holds every row of the specification. A row marked pending
stands in `signoff/pending` with its reason. Every figure is from the
schematic of the replica-compensated array described in `doc/rectifier.rst`
(no layout is drawn yet), from the CI rehearsal of this version: `.ci/run`
on a clean clone of commit 408e1d2 with an empty HOME and CI=true, on
2026-12-20 from 18:01 to 19:24 UTC on eight cores (about 83 minutes),
which ended with SIGNOFF OPEN and exit 0. Figures from other runs are named.

| Row | Limit | Figure (worst corner; tt) | State |
|---|---|---|---|
| sensitivity | at least 10 nA | not measured at ss_cold (windows +836, +635, +443 nA, falling); 690 nA settled estimate at tt, 1723 nA at ff_hot | pending |
| pce_low | at least 12% | not measured at tt and ss_cold: the windows of six stages still fall (8.51%, 8.47%, 8.39% at tt; 5.12% to 4.89% at ss_cold); 10.4% at ff_hot (four stages), which VDD current through the parked wide slice inflates (review finding RV-8) | pending |
| pce_high | at least 25% | 17.8% at ff_hot (one stage); not measured at tt (three stages fall from 9.07% to 8.28%) or ss_cold (the windows of two stages turn back); one stage read 25.5% at tt and 28.6% at ss_cold in signoff sim runs of an earlier state of this stage | pending |
| leakage | at most 100 nA, ff_hot | 1583 nA (count 1) | pending |
| lock_low | ratio at least 0.90 | 0.777 (ss_cold); 0.807 at tt, where every trial timed out and six stages locked; 1.0 at ff_hot (four stages, two trials timed out) | pending |
| lock_high | ratio at least 0.90 | 0.303 (ff_hot, every trial timed out); 1.0 at tt and ss_cold (one stage, the other two trials timed out) | pending |
| lock_low_mismatch, lock_high_mismatch | ratio at least 0.90, 5 samples | low 0.776 to 0.837, every trial timed out in all five; high 1.0 in samples 1, 3 and 5 and 0.345, 0.359 in samples 2 and 4 | pending |
| search_time | at most 20 us, tt | 14.1 us | met |
| control_current | at most 1.5 uA, tt | 1.03 uA (3.2 uA at ff_hot, where the row does not apply; RV-8) | met |
| bias_startup | at most 2 us | 0.80 us (ss_cold) | met |
| limiter_peak | at most 1.98 V | 1.844 V (ss_cold); 1.813 V | met |
| model_agreement | at most 3 pp | model not built | pending |
| logic_bench, logic_reset | 0 | benches not built | pending |
| flow_setup, flow_hold, flow_route | slack 0, violations 0 | flow not written | pending |
| pce_high_stretch (stretch) | at least 35%, tt | not measured (see pce_high) | not met |
| sensitivity_stretch (stretch) | at least 0 nA, tt | -3.2 nA at -20 dBm | not met |

The project's own rows, from the design review and the block budgets, are
given next.

| Row | Limit | Figure (worst corner) | State |
|---|---|---|---|
| lock_low_timeouts, lock_high_timeouts | at most 2 trials | 3 (low, tt and ss_cold; high, ff_hot) | pending |
| lock_low_informed, lock_high_informed | locked count's trial crossed | timed out (low at tt and ss_cold, high at ff_hot) | pending |
| sense_settled | gap at most 0.5 nA | 54 nA (tt), 5.1 nA (ff_hot), none at ss_cold | pending |
| pce_low_settled, pce_high_settled | gap at most 0.2 points | not measured (windows not settled) | pending |
| device stress (no row yet) | at most 1.95 V | not run on this array; 2.95 V on the first cut | pending part |
| novdd_backfeed | at most 1 uA into VDD | 1.49 uA (ff_hot); 1.42 uA | pending |
| clkstop_discharge_on, _off, enable_off | 1.5 V, 0.1 V, 0.1 V | 1.62 V (ss_cold), 42 uV, 1.1 uV (ff_hot) | met |
| clkstop_current | at most 50 nA | 1075 nA (ff_hot, read at 10 us); 21 nA | pending |
| clkstop_settled | drift within 1 nA | 5.6 nA (ff_hot) | pending |
| vmax_tracking | at most 100 mV | 240 mV (ss_cold); 18 mV | pending |
| comparator_delay, comparator_match | 300 ns, 50 ns | 259 ns, 33 ns (ss_cold) | met |
| divider_ratio_low, divider_ratio_high | 0.98, 0.9 within 0.005 | 0.98002 to 0.98006, 0.90017 to 0.90018 | met |
| limiter_clamp_low, limiter_clamp_high | 1.6 V to 1.95 V | 1.671 V (ff_hot), 1.939 V (ss_cold) | met |
| limiter_idle, limiter_leak | 50 nA at 1.5 V, 5 nA at 1.2 V | 23.0 nA, 2.05 nA (ff_hot) | met |
| limiter_stable_low | at most 10 mV | 1.13 mV (ff_hot) | met |

The rectifier now converts: in the high range one stage with its wide
slice reached 25.5% at tt and 28.6% at ss_cold, against 4.7% for the first
cut, and the low range about 8% to 10% at tt against 0.5%. In the high
range the search now locks one stage on real trials at tt and ss_cold.
Three things remain open. First, the clamp gates settle over microseconds, so the PCE
benches, which refuse windows that do not settle, print no PCE at most
corners; the figures above come from earlier runs of the same stage.
Second, the low-range trials and the high-range trials at ff_hot still
time out: at 32 MHz the 64-clock limit holds only about 0.2 V of recharge, so the divider must
pass V_RF to the comparators at a ratio of 1.0 (design failures, entry 27).
Third, with RF off the compensated pass devices conduct, so the leakage row
needs the RF presence detector. The stage attempts and these faults are in
`doc/failures.rst`, the design of the array in `doc/rectifier.rst`, and the
review findings in `doc/design_review.rst`.

The PCE benches load V_RF with the range's resistor and a small capacitor
(2 pF low, 20 pF high) so that V_RF settles within the run, start the stage
nodes from the settled state in `benches/start_state.json`, and read three
windows of 200 RF cycles after 700 ns (design failures, entries 25 and 32).
The lock benches read one window ending at 900 ns for each count. The start
state is generated by `make start-state` (benches/start_state.py, long runs
of the PCE deck at each locked corner, about 25 minutes on seven cores); it must
be made again when a cell of the rectifier changes, and a bench whose
windows then fail to settle shows that it was not.

The short benches (comp, bias_start, divider, limit) were
also run at crossings of process, supply, temperature and resistor corner,
in the generated table `doc/crossed.rst`, before the divider ratios
changed. Three rows are missed there and stand in `signoff/pending` under
the keys `crossed_*`. The leak, sense and vmax_track benches were not
run at the crossings.

## 3. Using it

The project needs these tools on the PATH: `signoff` (the sign-off tool;
only its last line `SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`), ngspice 45 with
XSPICE d_cosim, Icarus Verilog 13, Python 3.11 with NumPy and pytest, and the
sky130A kit under `$PDK_ROOT`.

On a fresh machine, the main job (the whole circuit with its logic searching
and locking in the low range at the typical corner, printing the locked code
and the PCE ratio) is run with

    make main

and the tests (unit tests, then the whole sign-off run, then the pending
list) with

    make check

`.ci/run` installs what is missing and runs `make check` in a clean tree.

## 4. Bench run times

Each bench's run time at one corner, measured on the schematic with
`signoff sim` on this machine with one ngspice thread per run, is given
below. Rows marked first cut were measured on the previous array and have
not been timed again; the runs of this version shared the cores with up to
fifteen others, so their times are upper bounds.

| Bench | Corner | Time of one run |
|---|---|---|
| sense, sense_m20 | tt | about 12 min at 5.1 us and 40 ps, sharing the cores |
| stress | tt | about 44 min (seven cases, first cut) |
| pce_low | tt | about 12 min when all three counts run (three windows after 250 ns each), sharing the cores |
| pce_high | tt | about 12 min, sharing the cores |
| leak | ff_hot | about 2 min (six counts) |
| lock_low | tt | about 30 min to LOCK at 14 us, then three 600 ns PCE runs, sharing the cores |
| lock_high | tt | about 35 min to LOCK at 16 us, sharing the cores |
| bias_start | tt | 7 s (first cut) |
| vmax | tt | 405 s (first cut) |
| novdd | tt | 272 s (first cut) |
| clkstop | tt | 59 s (10 us, first cut) |
| vmax_track | tt | 15 s (first cut) |
| comp | tt | 13 s (first cut) |
| divider | tt | 21 s (first cut) |

The whole circuit (the logic through d_cosim) ran at
about 110 s of CPU per simulated microsecond with a 40 ps step on the first cut. Every lock
run lasts until every trial has timed out, so a whole `signoff run` with its
16 lock runs (three corners and five mismatch samples for each range) took
99 minutes on eight cores in CI for the previous version and about 83
minutes in the rehearsal of this one (spec check 4648 s, fault check
338 s), far over the 30-minute aim and within the 120-minute limit on eight
cores. On two cores it would not finish within 120 minutes.

The sensitivity benches use a 40 ps step: a 4 us run of the first cut at
ss_cold read 10.24 nA with it against 10.31 nA with 20 ps. The PCE runs use
a 20 ps step. One comparison on the first cut at tt found that a 40 ps step
moves PCE by 0.05 points in the high range and 0.002 points in the low
range, under the 0.2-point bound, so the whole-circuit runs use 40 ps.

## 5. Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block |
| `rtl/` | search logic and its d_cosim wrapper |
| `benches/` | ngspice decks, the RF source and match, `harvest.py` (PCE benches), `whole.py` (whole-circuit lock and clock-stop benches), `stress.py` (device terminal voltages), `crossed.py` (crossed-corner runs) |
| `bayrex/` | `measure.py`, the PCE, input-impedance, charge-time, settling and terminal-stress extraction |
| `tests/` | unit tests and the inputs they write (`tests/cases/`) |
| `signoff/` | `bayrex.toml`, the locked `bayrex.limits.toml`, `pending` |
| `doc/` | rectifier array design, design review table, design failures, crossed-corner table |
