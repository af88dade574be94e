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

The table below holds every row of the specification. A row marked pending
stands in `signoff/pending` with its reason. Every figure is from the
schematic of the replica-compensated array described in `doc/rectifier.rst`
(no layout is drawn yet), from the CI rehearsal of this version: `.ci/run`
on a clean clone of commit 041438f with an empty HOME and CI=true, on
2026-12-20 from 22:56 to 00:09 UTC on eight cores (about 73 minutes), which
ended with SIGNOFF OPEN: 21 of 41 spec items passed, and every failure is
in the pending list. Figures from other runs are named.

| Row | Limit | Figure (worst corner; tt) | State |
|---|---|---|---|
| sensitivity | at least 10 nA | not measured at ss_cold (windows +892, +664, +456 nA, falling; a 20 us run of the same deck outside the sign-off fell to -9.8 nA and extrapolates to about -14 nA); 724 nA settled estimate at tt, 1811 nA at ff_hot | pending |
| pce_low | at least 12% | 3.84% (ss_cold); 8.06% at tt, 11.37% at ff_hot (four stages at every corner, settled) | pending |
| pce_high | at least 25% | 19.94% (ff_hot, one stage); 25.81% at tt; not measured at ss_cold, where one stage's windows ring (27.0%, 25.9%, 25.0%) | pending |
| leakage | at most 100 nA, ff_hot | 2735 nA (count 1) | pending |
| lock_low | ratio at least 0.90 | 0.710 (ss_cold) and 0.858 at tt, where every trial timed out and six stages locked; 1.0 at ff_hot (four stages crossed) | pending |
| lock_high | ratio at least 0.90 | 1.0 at every corner: one stage crossed its own trial (59 to 101 half clocks of 128) | met |
| lock_low_mismatch | ratio at least 0.90, 5 samples | 0.852 to 0.874, every trial timed out in all five | pending |
| lock_high_mismatch | ratio at least 0.90, 5 samples | 1.0 in all five | met |
| search_time | at most 20 us, tt | 14.1 us | met |
| control_current | at most 1.5 uA, tt | 1.24 uA (3.7 uA at ff_hot, where the row does not apply; RV-8) | met |
| bias_startup | at most 2 us | 0.80 us (ss_cold) | met |
| limiter_peak | at most 1.98 V | 1.846 V (ss_cold); 1.814 V | met |
| model_agreement | at most 3 pp | model not built | pending |
| logic_bench, logic_reset | 0 | benches not built | pending |
| flow_setup, flow_hold, flow_route | slack 0, violations 0 | flow not written | pending |
| pce_high_stretch (stretch) | at least 35%, tt | 25.81% | not met |
| sensitivity_stretch (stretch) | at least 0 nA, tt | +11.4 nA at -20 dBm | met |

The project's own rows, from the design review and the block budgets, are
given next.

| Row | Limit | Figure (worst corner) | State |
|---|---|---|---|
| lock_low_timeouts, lock_high_timeouts | at most 2 trials | low 3 (tt and ss_cold); high 2 | low pending, high met |
| lock_low_informed, lock_high_informed | locked count's trial crossed | low timed out at tt and ss_cold; high crossed | low pending, high met |
| sense_settled | gap at most 0.5 nA | 63 nA (tt), 32 nA (ff_hot), none at ss_cold | pending |
| pce_low_settled | gap at most 0.2 points | 0.143 (ff_hot) | met |
| pce_high_settled | gap at most 0.2 points | 0.052 (tt), 0.011 (ff_hot), none at ss_cold | pending |
| device stress (no row yet) | at most 1.95 V | not run on this array; 2.95 V on the first cut | pending part |
| novdd_backfeed | at most 1 uA into VDD | 1.45 uA (ff_hot); 1.13 uA | pending |
| clkstop_discharge_on, _off, enable_off | 1.5 V, 0.1 V, 0.1 V | 1.62 V (ss_cold), 42 uV, 1.1 uV (ff_hot) | met |
| clkstop_current | at most 50 nA | 1208 nA (ff_hot, read at 10 us) | pending |
| clkstop_settled | drift within 1 nA | 1.87 nA (ff_hot) | pending |
| vmax_tracking | at most 100 mV | 217 mV (ss_cold) | pending |
| comparator_delay, comparator_match | 300 ns, 50 ns | 259 ns, 33 ns (ss_cold) | met |
| divider_ratio_low, divider_ratio_high | 0.98, 0.9 within 0.005 | 0.98002 to 0.98006, 0.90017 to 0.90018 | met |
| limiter_clamp_low, limiter_clamp_high | 1.6 V to 1.95 V | 1.671 V (ff_hot), 1.939 V (ss_cold) | met |
| limiter_idle, limiter_leak | 50 nA at 1.5 V, 5 nA at 1.2 V | 23.0 nA, 2.05 nA (ff_hot) | met |
| limiter_stable_low | at most 10 mV | 1.13 mV (ff_hot) | met |

The planted fault (stage 4's park lines swapped) is not caught, because the
sensitivity row it is meant to move is not met at every corner without it.

In the high range one stage with its wide slice now converts 25.8% at tt,
and the search locks it on its own trial at every corner and in every
mismatch sample. Four things remain open. First, the high range misses 25%
at ff_hot (19.9%), where the replicas set V_AUX only 0.04 V below OUT1, and
at ss_cold one stage's output rings with a period near 1 us, so its windows
do not settle. Second, the low range converts 3.8% to 11.4%: the match
passes 38% to 53% of the available power, and stage 1, whose output sits
near 0.2 V, has no headroom for its bias sinks. Its settled V_RF, 0.72 V at
tt, is too low for the trials to cross the 0.41 V to 0.61 V window within
64 clocks, so the low range locks blind. Third, at ss_cold the array does
not hold 1.0 V at -17 dBm once its bias settles. Fourth, with RF off the
compensated pass devices conduct, so the leakage row needs the RF presence
detector. The stage attempts and these faults are in `doc/failures.rst`
(entries 24 to 34), the design of the array in `doc/rectifier.rst`, and the
review findings in `doc/design_review.rst`.

The PCE benches load V_RF with the range's resistor and a small capacitor
(2 pF low, 20 pF high) so that V_RF settles within the run, start the stage
nodes from the settled state in `benches/start_state.json`, and read three
windows of 200 RF cycles after 700 ns (design failures, entries 25 and 32).
The lock benches read one window ending at 900 ns for each count. The start
state is generated by `make start-state` (benches/start_state.py, long runs
of the PCE deck at each locked corner, about 23 minutes on seven cores); it must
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
XSPICE d_cosim, Icarus Verilog 13, Magic, Netgen and KLayout, Python 3.11
with NumPy, pytest and the klayout module, and the sky130A kit under
`$PDK_ROOT`.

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

The crossed corners are run outside CI with `make crossed`, which runs the
short benches through `signoff sim` at the corners of `benches/crossed.toml`
and writes the table `doc/crossed.rst` from signoff's verdicts. The start
state of the PCE and lock benches is written by `make start-state`.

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
| pce_low | tt | about 8 min for three counts (three windows after 700 ns each), in the CI rehearsal of this version |
| pce_high | tt | about 8 min, in the CI rehearsal of this version |
| leak | ff_hot | about 2 min (six counts) |
| lock_low | tt | about 26 min to LOCK at 14 us, then three 900 ns PCE runs, in the CI rehearsal of this version |
| lock_high | tt | about 28 min to LOCK at 14 us, then three 900 ns PCE runs, in the CI rehearsal of this version |
| bias_start | tt | 7 s (first cut) |
| vmax | tt | 405 s (first cut) |
| novdd | tt | 272 s (first cut) |
| clkstop | tt | 59 s (10 us, first cut) |
| vmax_track | tt | 15 s (first cut) |
| comp | tt | 13 s (first cut) |
| divider | tt | 21 s (first cut) |

The whole circuit (the logic through d_cosim) ran at
about 110 s of CPU per simulated microsecond with a 40 ps step on the first cut. Every lock
run lasts until every trial has crossed or timed out, so a whole `signoff run` with its
16 lock runs (three corners and five mismatch samples for each range) took
99 minutes on eight cores in CI for the first cut, about 83 minutes for the
previous state of this array and about 73 minutes in the rehearsal of this
one (spec check 4048 s, fault check 353 s), far over the 30-minute aim and
within the 120-minute limit on eight cores. On two cores it would not
finish within 120 minutes. The start state (`make start-state`) is not part
of CI; it took about 23 minutes on seven cores.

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
| `layout/` | `bayrex_array.py`, the array's layout script; `merge_extracted.py`, the simulated netlist from the extraction; `plot.py`, the layout picture |
| `benches/` | ngspice decks, the RF source and match, `harvest.py` (PCE benches), `whole.py` (whole-circuit lock and clock-stop benches), `stress.py` (device terminal voltages), `start_state.py` (settled start state), `crossed.py` and `crossed.toml` (crossed corners) |
| `bayrex/` | `measure.py`, the PCE, input-impedance, charge-time, settling and terminal-stress extraction |
| `tests/` | unit tests and the inputs they write (`tests/cases/`, with the planted faults) |
| `signoff/` | `bayrex.toml` and `bayrex_array.toml`, the locked limits files, `pending` |
| `doc/` | rectifier array design and layout, design review table, design failures, crossed-corner table |
