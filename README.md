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
                            | (SystemVerilog) | CMP_HI  | bayrex_comp |         | k 0.98/0.9
                            +-----------------+         +------+------+         +---------+
                                                               ^ 0.4 V, 0.6 V
                             VREF 1.2 V ---> bayrex_ladder (res_xhigh_po)
                             bayrex_bias (beta multiplier, start-up) ---> comparators
```

## 2. Results

The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), gives the pins,
operation, results, model and logic sign-off of the IP.

The table below holds every row of the specification. A row marked pending
stands in `signoff/pending` with its reason. Every figure is from the
extracted array (the drawn core, simulated from Magic's extraction with its
sinks joined and fingers merged) and the schematics of the other blocks,
unless it says otherwise. The figures come from the CI run of commit
7e55063: `.ci/run` on a clean clone with an empty HOME and CI=true, from
01:01 to 02:44 UTC on 2026-12-22, exit 0 in 103 minutes, with 105 unit
tests passed, SIGNOFF OPEN on `signoff/bayrex_array.toml` (DRC, LVS,
extraction and the layout fault passed, array_leakage open) and SIGNOFF
OPEN on `signoff/bayrex.toml` (spec 26 of 41 items passed, every open item
in `signoff/pending`; faults 3 of 4 caught).

| Row | Limit | Figure (worst corner; tt) | State |
|---|---|---|---|
| sensitivity | at least 10 nA | -120.6 nA extrapolated at ss_cold (windows +26, -12, -40 nA) and -78.7 nA at tt (+332, +77, -20 nA), both still falling; 902 nA at ff_hot | pending |
| pce_low | at least 12% | ss_cold not settled (five stages' windows 0.301%, 0.290%, 0.280%; four stages' last window 0.549%); 3.29% at tt, 7.72% at ff_hot, four stages | pending |
| pce_high | at least 25% | 21.10% (ff_hot, one stage); 29.56% at tt, 25.91% at ss_cold (not settled); at tt, 1.62 V and 70 C the last window reads 24.59%, not settled (`signoff sim` on commit 7313ca3) | pending: missed at ff_hot, and fails at typical process, 70 C and 1.62 V |
| leakage | at most 100 nA, ff_hot | 2770 nA (count 1) | pending |
| array_leakage | at most 100 nA, ff_hot | 3055 nA (count 1), array alone | pending |
| lock_low | ratio at least 0.90 | 0.238 (ss_cold); 0.529 at tt, 0.708 at ff_hot; count 6 locked blind at every corner, every trial timed out | pending |
| lock_high | ratio at least 0.90 | 1.000 at every corner, count 1 locked on its own trial (70 half clocks at tt, 54 at ss_cold, 102 at ff_hot) | met |
| lock_low_mismatch | ratio at least 0.90, 5 samples | 0.519 to 0.546, count 6 locked blind in every sample | pending |
| lock_high_mismatch | ratio at least 0.90, 5 samples | 1.000 in every sample, count 1 on its own trial (63 to 75 half clocks) | met |
| search_time | at most 20 us, tt | 15.74 us | met |
| control_current | at most 1.5 uA, tt | 1.27 uA | met |
| bias_startup | at most 2 us | 0.80 us (ss_cold); 0.56 us at tt | met |
| limiter_peak | at most 1.98 V | 1.728 V at ss_cold and tt, 1.702 V at ff_hot, each the end of a run with V_RF still rising, not a peak (the run's highest V_RF fell at its last step at every corner in the CI run of commit 8132a89) | not shown |
| model_agreement | at most 3 pp | model against the extracted array: 2.252 pp (ff_hot, six stages); 0.983 pp at tt (five), 0.356 pp at ss_cold (four); the array's single window is not shown settled (`doc/model.rst`) | met at tt and ss_cold; not shown at ff_hot, where the single window is unsettled and the settled error is larger, at the limit |
| logic_bench | 0 failures | RTL around the model: 0 in 285 checks; the low-range tie case's two checks are a listed miss (design failures, entry 43) | met |
| logic_reset | 0 unknown outputs | RTL: 0 | met |
| flow_setup, flow_hold, flow_route | slack at least 0 ns, no violations | routed logic: setup 1.419 ns (slow), hold 0.101 ns (fast), 0 violations after detailed routing | met |
| pce_high_stretch (stretch) | at least 35%, tt | 29.56% | not met |
| sensitivity_stretch (stretch) | at least 0 nA, tt | -88.8 nA at -20 dBm | not met |

The project's own rows are given next.

| Row | Limit | Figure (worst corner) | State |
|---|---|---|---|
| lock_low_timeouts, lock_high_timeouts | at most 2 trials | low 3 at every corner; high 2 at every corner | low pending, high met |
| lock_low_informed, lock_high_informed | locked count's trial crossed | low locked blind at every corner; high crossed at every corner | low pending, high met |
| sense_settled | gap at most 0.5 nA | 80.5 nA (ss_cold), 59.0 nA (tt), 14.0 nA (ff_hot) | pending |
| pce_low_settled | gap at most 0.2 points | none at ss_cold; 0.113 (tt), 0.127 (ff_hot) | pending |
| pce_high_settled | gap at most 0.2 points | 0.371 (ss_cold), 0.012 (ff_hot), 0.014 (tt) | pending |
| device stress (no row yet) | at most 1.95 V | not run on this array | pending part |
| novdd_backfeed | at most 1 uA into VDD | 1.45 uA (ff_hot); 1.06 uA at tt, 0.90 uA at ss_cold | pending |
| clkstop_discharge_on, _off, enable_off | 1.5 V, 0.1 V, 0.1 V | 1.62 V (ss_cold), 42 uV (ff_hot), 1.1 uV (ff_hot) | met |
| clkstop_current | at most 50 nA | 1195 nA (ff_hot); 31 nA at tt | pending |
| clkstop_settled | drift within 1 nA | 3.0 nA (ff_hot); -0.08 nA at tt | pending |
| vmax_tracking | at most 100 mV | 220 mV (ss_cold); 13.1 mV at tt | pending |
| comparator, divider and limiter rows | as in `signoff/bayrex.toml` | unchanged blocks, met at every corner (comparator_match 32.9 ns at ss_cold, limiter_clamp_high 1.939 V at ss_cold); at the crossings all but three met | met |

The pce benches print the input of the array's schematic beside the
extracted one (CI run of 7e55063), from one window ending at 900 ns at the
best count, which
is not shown settled (the single-window PCE still moved by up to 0.06
points per 100 ns at tt). In the
low range (four stages, -15 dBm) the schematic shows C_in = 0.32 pF and
R_in = 15.6 kohm at tt, where the extraction shows 0.76 pF and 4.7 kohm;
in the high range (one stage, 0 dBm) 0.26 pF and 1.60 kohm against
0.62 pF and 1.25 kohm. The drawn array more than doubles the capacitance
on RF, which is why the low range lost most of its conversion when drawn
(design failures, entry 37). The series matches pass 84.9% of the
available power to the pin in the high range and 47.8% in the low range at
tt (pin_pct).

Five faults are planted. The logic fault (the lock flag left out of the
reset) is caught by logic_reset. The layout fault (the well ties' via left off in
the layout script) is caught by LVS of the drawn array, and the divider
fault (the upper section's length digits transposed) by
divider_ratio_high. The discharge fault (the high-range switch's gate
entered as VRF) is caught by model_agreement; with `signoff sim` of the
model bench on a patched copy at tt, model_agreement read 5.250 pp (model
7.506%, array 2.256% at five stages) and the model's high-range discharge
resistance rose from 0.79 kohm to 263 kohm. In the CI run of commit 7e55063
these four faults were caught (3 of 4 in `signoff/bayrex.toml`, 1 of 1 in
`signoff/bayrex_array.toml`). The fault of stage 4's park lines is not caught: the
sensitivity row it aims at is not met at every corner without it, and with
the patch applied the array's extraction no longer matches its schematic,
so signoff gives the row no value.

In the high range one stage with its wide slice converts 29.5% at tt and
25.9% at ss_cold, but 21.2% at ff_hot, where the replicas set V_AUX only
0.04 V below OUT1 (design failures, entry 32). The low range converts 3.3%
at tt and 7.8% at ff_hot with four stages, six stages deliver less than
nothing into 1.0 V at -17 dBm at tt and ss_cold, and the low range locks
blind, because V_RF settles below the window's lower threshold. With RF
off the compensated pass devices still conduct (entry 29). The rows missed
and their attempts are listed in entry 35, and the review findings in
`doc/design_review.rst`.

The PCE benches load V_RF with the range's resistor and a small capacitor
(2 pF low, 20 pF high) so that V_RF settles within the run, start the stage
nodes from the settled state in `benches/start_state.json`, and read three
windows of 200 RF cycles after 700 ns (design failures, entries 25 and 32).
The lock benches read one window ending at 900 ns for each count. The start
state is written by `make start-state` (benches/start_state.py, long runs
of the PCE deck on the extracted array at each locked corner); it must be
made again when a cell of the rectifier or a match changes, and a bench
whose windows then fail to settle shows that it was not. In this version
the states come from runs of 3 us (low range) and 1.5 us (high range) at
a 20 ps step (design failures, entry 38).

The short benches (comp, bias_start, divider, limit, vmax_track) and the
array's leak bench were run once at nine crossings of process, supply,
temperature and passive corner through `signoff sim` (`make crossed`, the
generated table `doc/crossed.rst`), on the schematic of the array before it
was drawn. The misses there stand in `signoff/pending` under the keys
`crossed_*`.

## 3. Using it

The project needs these tools on the PATH: `signoff` (the sign-off tool;
only its last line `SIGNOFF PASS` means signed off, and `SIGNOFF OPEN` means
that everything that failed is listed in `signoff/pending`), ngspice 45 with
XSPICE d_cosim, Icarus Verilog 13, Magic, Netgen, KLayout, OpenROAD and
Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11 with NumPy,
pytest, cocotb and the klayout module, and the sky130A kit under
`$PDK_ROOT`. `make plots`, which writes the datasheet's plots, also needs
matplotlib.

On a fresh machine, the main job (the whole circuit with its logic searching
and locking in the low range at the typical corner, printing the locked code
and the PCE ratio) is run with

    make main

and the tests (unit tests, then `signoff run` on every configuration in
`signoff/`, then the pending list) with

    make check

`.ci/run` installs what is missing and runs `make check` in a clean tree.
Both targets draw the array (`make layout`, build/layout/bayrex_array.gds)
and write its simulated netlist (`make extract`) first. The sign-off has
two configurations. `signoff/bayrex_array.toml` (kind analog) holds the
drawn array to DRC in the kit's KLayout deck and Magic's full rules, to LVS
by Netgen, and to its one row, array_leakage, on the extracted array alone.
`signoff/bayrex.toml` (kind models) holds every locked row, with the array
simulated from its extraction and every other block from its schematic.

The search logic is taken through the stock OpenROAD flow on sky130hd by
`make flow` (`flow/flow.sh`, with `flow/config.mk` and
`flow/bayrex_search.sdc`), which writes build/flow. The clock is 32 MHz.
EN, RANGE, CMP_LO and CMP_HI are asynchronous, so no path from these pins
into a register is timed, while the release of every register by the EN
synchroniser is timed as recovery and removal. The outputs drive analog
blocks with no clock, and each must settle within 10 ns of a clock edge and
within 5 ns of a pin change on the paths that bypass the registers (DIS
released by CMP_LO, the outputs gated by EN, the count decoded from RANGE).
The flow repairs both corners (ss at 1.60 V and ff at 1.95 V, both at -40 C,
the nearest Liberty views to the 1.62 V to 1.98 V rail). The sign-off's
flow bench reads the routed design in OpenROAD with one corner loaded at a
time, the final SPEF and a 5% derate, and takes the violation count from
detailed routing. It runs the flow itself when build/flow is missing or was
made from other inputs, which a stamp of the RTL, the flow files, the
Liberty views and the tools tells.

The model (`bayrex/model.py`, `doc/model.rst`) is fitted in CI by the
model bench, in the low range. The fit of both ranges that the logic bench
reads, `bayrex/model_fit.json`, is written outside CI by `make model-fit`.

The crossed corners are run outside CI with `make crossed`, which runs the
short benches through `signoff sim` at the corners of `benches/crossed.toml`
and writes the table `doc/crossed.rst` from signoff's verdicts. The start
state of the PCE and lock benches is written by `make start-state`.

## 4. Bench run times

Each bench's run time at one corner is given below, with one ngspice thread
per run. The times are the wall times of the run folders in the CI run of
commit 7e55063 (`.ci/run` on a clean clone with an empty HOME and CI=true,
from 01:01 to 02:44 UTC on 2026-12-22, exit 0, 103 minutes), with eight runs
sharing eight cores, so each is close to the run's CPU time on a loaded
machine. The same benches ran about 1.2 times faster on this machine than
in the CI run of commit 0a3b8d0 (sense at tt 15.7 minutes against 22.3)
and at about the speed of the landing CI of commit 6d2ac22 (15.6).

| Bench | Corner | Time of one run |
|---|---|---|
| lock_low | tt, ss_cold, ff_hot | 36.8 min, 32.4 min, 27.6 min (whole circuit at 80 ps, then three 900 ns PCE runs at 60 ps) |
| lock_low | tt, mismatch samples 1 to 5 | 36.6, 37.6, 36.0, 36.1 and 39.6 min |
| lock_high | tt, ss_cold, ff_hot | 32.5 min, 25.4 min, 32.2 min (whole circuit at 100 ps, then three PCE runs at 60 ps) |
| lock_high | tt, mismatch samples 1 to 5 | 33.0, 30.7, 33.7, 33.7 and 31.1 min |
| sense | tt, ss_cold, ff_hot | 15.7 min, 17.6 min, 16.6 min (5.1 us at 40 ps) |
| sense_m20 | tt | 14.5 min (the same deck at -20 dBm, the last run of the spec check) |
| pce_low | tt, ss_cold, ff_hot | 7.9 min, 6.7 min (stopped unsettled), 8.1 min (three counts and the schematic's input, 60 ps) |
| pce_high | tt, ss_cold, ff_hot | 11.3 min, 9.8 min, 9.3 min (60 ps) |
| leak | ff_hot | 1.0 min (six counts) |
| array_leak, DRC, LVS and extraction of the array | ff_hot | 31 s, 47 s, 7 s, 6 s (signoff's own times) |
| vmax | tt, ss_cold, ff_hot | 8.9 min, 10.2 min, 10.5 min (60 ps) |
| novdd | tt, ss_cold, ff_hot | 7.3 min, 7.2 min, 7.0 min |
| clkstop | each corner | 1.4 min or less |
| model | tt, ss_cold, ff_hot | 3.8 min, 3.2 min, 3.7 min |
| flow | no corner | 4.8 min (the flow on two cores, then its reading) |
| bias_start, comp, divider, limit, vmax_track | each corner | 0.6 min or less |
| logic_bench, logic_reset | no corner | under 10 s each |
| planted faults | | 314 s in all, after the spec check |

The whole run took 103 minutes: within the 110-minute budget of the stage
that added the model, logic and flow, and within the 120-minute limit, but
over the 80-minute budget that the drawn array's stage set itself, and far
from the specification's aim of 30 minutes (ci_budget in
`signoff/pending`). The spec check of `signoff/bayrex.toml` took 5833 s of it,
with the sixteen lock runs about 535 of its roughly 730 CPU-minutes. The
previous CI runs took 153 minutes (commit 0a3b8d0, a machine 1.2 to 1.7
times slower, with the lock deck at Gear 60 ps), 112 minutes (the landing
CI of commit 6d2ac22), and 99, 83 and 73 minutes before the drawn array.
The lock deck's change from Gear at 60 ps to trapezoidal steps of 80 ps and
100 ps made the lock runs more accurate and, alone on the machine, 0.78 and
0.64 as long per simulated microsecond (design failures, entry 44). The start state (`make start-state`)
is not part of CI.

The sensitivity benches use a 40 ps step: a 4 us run of the first cut at
ss_cold read 10.24 nA with it against 10.31 nA with 20 ps. Every RF bench
integrates trapezoidally. The pce benches and the lock benches' PCE runs
use 60 ps, which moved each count's single-window PCE at tt by 0.14 points
or less against 20 ps, under the 0.2-point settling bound (design failures,
entries 42 and 44). The lock deck uses 80 ps in the low range and 100 ps in
the high range, where each count's PCE window reads 5.0% to 13.5% and 0% to
7.4% low against 20 ps; it ran with Gear integration at 60 ps before, which
read 6.6% to 42% low (design failures, entry 44). The vmax bench uses 60 ps,
which moved limiter_peak by 1.2 mV against 40 ps at tt (design failures,
entry 41).

## 5. Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block |
| `rtl/` | search logic and its d_cosim wrapper |
| `flow/` | `flow.sh`, the search logic through the stock OpenROAD flow and its sign-off figures; `config.mk` and `bayrex_search.sdc` |
| `layout/` | `bayrex_array.py`, the array's layout script; `merge_extracted.py`, the simulated netlist from the extraction; `plot.py`, the layout picture |
| `benches/` | ngspice decks, the RF source and match, `harvest.py` (PCE benches), `whole.py` (whole-circuit lock and clock-stop benches), `stress.py` (device terminal voltages), `start_state.py` (settled start state), `crossed.py` and `crossed.toml` (crossed corners), `logic.py` (logic benches) with `search_bench.py` (cocotb bench) and `search_rules.py` (reference of the search rules), `model.py` (model bench) and `model_fit.toml` (the model fit's configuration, outside the sign-off) |
| `bayrex/` | `measure.py`, the PCE, input-impedance, charge-time, settling and terminal-stress extraction; `model.py`, the behavioural model, and `model_fit.json`, its fit at each corner (generated by `make model-fit`) |
| `tests/` | unit tests and the inputs they write (`tests/cases/`, with the planted faults) |
| `signoff/` | `bayrex.toml` and `bayrex_array.toml`, the locked limits files, `pending` |
| `doc/` | datasheet, behavioural model, rectifier array design and layout, design review table, design failures, crossed-corner table; `plots.py`, the datasheet's plots |
