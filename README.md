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
extracted array (the drawn core, simulated from Magic's extraction with its
sinks joined and fingers merged) and the schematics of the other blocks,
unless it says otherwise. The figures come from three sources, named in
each row:

- CI: `.ci/run` on a clean clone of commit b54fdae with an empty HOME and
  CI=true, on 2026-12-21 from 06:41 UTC. It passed the unit tests and ended
  SIGNOFF OPEN on `signoff/bayrex_array.toml` (DRC, LVS and the layout
  fault passed, array_leakage open). It was stopped at 07:24, 43 minutes
  in, after five of the sixteen whole-circuit lock runs had stopped at the
  first trial with a collapsed time step, so it did not reach a verdict on
  `signoff/bayrex.toml`. The lock deck now sets `rshunt` (design failures,
  entry 39).
- sim: `signoff sim` runs of one bench at one corner on this machine,
  on the same tree.
- earlier: the CI rehearsal of commit 041438f, on the schematic of the
  array before it was drawn and before the series matches.

| Row | Limit | Figure (worst corner; tt) | Source | State |
|---|---|---|---|---|
| sensitivity | at least 10 nA | -121 nA extrapolated at ss_cold (windows +26, -12, -40 nA) and -79 nA at tt (+332, +77, -20 nA), both still falling; 902 nA at ff_hot | CI | pending |
| pce_low | at least 12% | not measured at tt and ss_cold, where four stages' windows read 3.48%, 3.45%, 3.44% (tt) and 0.62%, 0.61%, 0.60% (ss_cold); 7.73% at ff_hot | CI | pending |
| pce_high | at least 25% | 21.13% (ff_hot, one stage); 29.48% at tt, 25.92% at ss_cold | CI | pending |
| leakage | at most 100 nA, ff_hot | 2770 nA (count 1) | CI | pending |
| array_leakage | at most 100 nA, ff_hot | 3055 nA (count 1), array alone | CI | pending |
| lock_low | ratio at least 0.90 | not run to the end on this version; earlier 0.710 (ss_cold) on the schematic | earlier | pending |
| lock_high | ratio at least 0.90 | ss_cold: one stage locked on its own trial (54 half clocks of 128, LOCK at 10.5 us), ratio not read; earlier 1.0 at every corner | sim, earlier | met earlier |
| lock_low_mismatch | ratio at least 0.90, 5 samples | not run to the end on this version; earlier 0.852 to 0.874 | earlier | pending |
| lock_high_mismatch | ratio at least 0.90, 5 samples | not run to the end on this version; earlier 1.0 in all five | earlier | met earlier |
| search_time | at most 20 us, tt | not read on this version; the settle time is 2 us shorter than for the earlier 14.1 us | earlier | met earlier |
| control_current | at most 1.5 uA, tt | 1.06 uA at ss_cold in the high range; earlier 1.24 uA at tt | sim, earlier | met earlier |
| bias_startup | at most 2 us | earlier 0.80 us (ss_cold); the bias is unchanged | earlier | met |
| limiter_peak | at most 1.98 V | 1.730 V (ss_cold); 1.729 V at tt, 1.703 V at ff_hot | sim | met |
| model_agreement | at most 3 pp | model not built | | pending |
| logic_bench, logic_reset | 0 | benches not built | | pending |
| flow_setup, flow_hold, flow_route | slack 0, violations 0 | flow not written | | pending |
| pce_high_stretch (stretch) | at least 35%, tt | 29.48% | CI | not met |
| sensitivity_stretch (stretch) | at least 0 nA, tt | -88.8 nA at -20 dBm (settle gap 0.38 nA) | sim | not met |

The project's own rows are given next.

| Row | Limit | Figure (worst corner) | Source | State |
|---|---|---|---|---|
| lock_low_timeouts, lock_high_timeouts | at most 2 trials | high 2 at ss_cold; low not read | sim | low pending, high met earlier |
| lock_low_informed, lock_high_informed | locked count's trial crossed | high crossed at ss_cold; low not read | sim | low pending, high met earlier |
| sense_settled | gap at most 0.5 nA | 81 nA (ss_cold), 59 nA (tt), 14 nA (ff_hot) | CI | pending |
| pce_low_settled | gap at most 0.2 points | 0.45 (ff_hot); none at tt and ss_cold | CI | pending |
| pce_high_settled | gap at most 0.2 points | 0.44 (ss_cold), 0.013 (ff_hot), 0.003 (tt) | CI | pending |
| device stress (no row yet) | at most 1.95 V | not run on this array | | pending part |
| novdd_backfeed | at most 1 uA into VDD | 1.45 uA (ff_hot); 0.90 uA at ss_cold | sim | pending |
| clkstop_discharge_on, _off, enable_off | 1.5 V, 0.1 V, 0.1 V | 1.62 V (ss_cold), 42 uV (ff_hot), 1.1 uV (ff_hot) | sim | met |
| clkstop_current | at most 50 nA | 1195 nA (ff_hot); 31 nA at tt | sim | pending |
| clkstop_settled | drift within 1 nA | 3.0 nA (ff_hot); -0.08 nA at tt | sim | pending |
| vmax_tracking | at most 100 mV | earlier 217 mV (ss_cold); 13.6 mV at tt | earlier, sim | pending |
| comparator, divider and limiter rows | as in `signoff/bayrex.toml` | unchanged blocks; earlier figures met at every corner, and at the crossings but for three | earlier | met |

The match changes took the share of the available power that reaches the
pin (pin_pct) in the high range from 77.3% (shunt inductor, schematic, tt)
to 84.5% (series inductor, extracted, tt), and in the low range from 45.7%
(shunt inductor, schematic, tt, sim) to 57.1% at ff_hot; at tt the low-range
bench did not settle, and the start-state run's R_in of 4.70 kohm and C_in
of 0.754 pF give about 48%.

Three faults are planted. The layout fault (the well ties' via left off in
the layout script) is caught by LVS of the drawn array, and the divider
fault (the upper section's length digits transposed) by
divider_ratio_high. The fault of stage 4's park lines is not caught: the
sensitivity row it aims at is not met at every corner without it, and the
array is now simulated from its extraction, which a patch to its schematic
does not reach.

The array is drawn (`doc/rectifier.rst`, section 6) and every row is
judged on its extraction. In the high range one stage with its wide slice
converts 29.5% at tt and 25.9% at ss_cold, against 25.8% on the schematic
before the series match, but 21.1% at ff_hot, where the replicas set V_AUX
only 0.04 V below OUT1 (design failures, entry 32). The low range lost most
of its conversion when drawn: the extracted array shows 0.75 pF on RF at
-15 dBm against 0.52 pF on the schematic, mostly on the pump-node trunks,
so the match passes less power and the pin swings less (entry 37). Four
stages convert 3.4% at tt and 7.7% at ff_hot, six stages deliver less than
nothing into 1.0 V at -17 dBm at tt and ss_cold, and the low range locks
blind. With RF off the compensated pass devices still conduct (entry 29).
The rows missed and their attempts are listed in entry 35, and the review
findings in `doc/design_review.rst`.

The PCE benches load V_RF with the range's resistor and a small capacitor
(2 pF low, 20 pF high) so that V_RF settles within the run, start the stage
nodes from the settled state in `benches/start_state.json`, and read three
windows of 200 RF cycles after 700 ns (design failures, entries 25 and 32).
The lock benches read one window ending at 900 ns for each count. The start
state is written by `make start-state` (benches/start_state.py, long runs
of the PCE deck on the extracted array at each locked corner); it must be
made again when a cell of the rectifier or a match changes, and a bench
whose windows then fail to settle shows that it was not. In this version
the states come from runs of 3 us (low range) and 1.5 us (high range),
made at tt and ss_cold in one run and at ff_hot in a second (design
failures, entry 38). The CI figures of section 2 came before the second,
when ff_hot held the previous array's state except for six stages.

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

Each bench's run time at one corner is given below, with one ngspice thread
per run. The pce, sense and leak times are the wall times of their run
folders in the CI run of commit b54fdae on the extracted array, with eight
runs sharing eight cores. The lock times are from `signoff sim` runs on this
machine while it was loaded with up to ten runs, so they are upper bounds.
Rows marked earlier were measured on the schematic of the array before it
was drawn and have not been timed again.

| Bench | Corner | Time of one run |
|---|---|---|
| sense, sense_m20 | tt, ss_cold, ff_hot | 13.1 min, 13.8 min, 14.0 min (5.1 us at 40 ps) |
| pce_low | tt, ss_cold, ff_hot | 15.6 min, 15.4 min, 16.3 min (three counts) |
| pce_high | tt, ss_cold, ff_hot | 16.5 min, 16.4 min, 19.6 min (three counts) |
| leak | ff_hot | 1.0 min (six counts) |
| array_leak | ff_hot | under 1 min (six operating points) |
| DRC, LVS and extraction of the array | | 46 s, 55 s, 55 s (signoff's own times) |
| lock_high | ss_cold | about 45 min to LOCK at 10.5 us on a loaded machine, then three 900 ns PCE runs |
| lock_low, lock_high | tt (earlier) | about 26 min and 28 min to LOCK at 14 us, then three 900 ns PCE runs |
| vmax | tt, ss_cold, ff_hot | about 17 min each on a loaded machine (405 s earlier at tt) |
| bias_start | tt | 7 s (earlier) |
| novdd | tt | 272 s (earlier) |
| clkstop | tt | 59 s (10 us, earlier) |
| vmax_track | tt | 15 s (earlier) |
| comp | tt | 13 s (earlier) |
| divider | tt | 21 s (earlier) |

The whole circuit (the logic through d_cosim) ran at about 110 s of CPU
per simulated microsecond with a 40 ps step on the schematic array, and the
64-clock settle takes 2 us off every lock run. On the extracted array the
runs of the same deck to 2.6 us took about 200 s per microsecond with eight
runs on eight cores, and the lock_low (tt) and lock_high (ff_hot) runs of
`signoff sim` had not reached LOCK after 40 CPU-minutes each. At 400
CPU-minutes for the sixteen lock runs a whole `signoff run` of
`signoff/bayrex.toml` costs about 640 CPU-minutes and needs about 80
minutes on eight cores; at twice that for the lock runs it needs about 130,
over the 120-minute limit. It would not finish within 120 minutes on two
cores. The earlier CI runs took 99, 83
and 73 minutes on eight cores. The drawn array's configuration adds about
four minutes. The start state (`make start-state`) is not part of CI.

The sensitivity benches use a 40 ps step: a 4 us run of the first cut at
ss_cold read 10.24 nA with it against 10.31 nA with 20 ps. The PCE runs of
the pce and lock benches use 40 ps, which moved the single-window PCE at tt
by 0.11 points or less against 20 ps, under the 0.2-point settling bound.
The lock deck uses 60 ps and the vmax bench 60 ps. Against 40 ps at tt the
lock runs locked the same codes with the same timeouts, LOCK moved by
0.07 us in the low range and 0.84 us in the high range, and limiter_peak
moved by 1.2 mV (design failures, entry 41).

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
