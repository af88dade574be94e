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
schematic of the first-cut array (no layout is drawn yet). The sensitivity,
PCE and leakage figures come from `signoff sim` runs at each corner on
2026-12-20 and agree with the CI rehearsal run on a clean clone of an
earlier commit of this change (5166ba4); the lock, timing and block figures come from
the CI run of the previous version, whose benches for those rows are
unchanged in what they measure. The worst corner is named, with the
typical figure beside it where it differs.

| Row | Limit | Figure (worst corner; tt) | State |
|---|---|---|---|
| sensitivity | at least 10 nA | 11.5 nA settled estimate (ss_cold); not settled at tt (+126 to +143 nA over 2.4 us) | pending |
| pce_low | at least 12% | 0.18% (ss_cold); not settled at tt (0.45% to 0.58% over three windows) | pending |
| pce_high | at least 25% | 4.7% (tt); not settled at ss_cold (3.46% to 3.50%) | pending |
| leakage | at most 100 nA, ff_hot | 1083 nA (array 1369 nA drawn, VMAX selector 299 nA pushed in) | pending |
| lock_low | ratio at least 0.90 | 0.898 (ff_hot); 1.0, locked blind | pending |
| lock_high | ratio at least 0.90 | 0.957 (ff_hot); 1.0, locked blind | met |
| lock_low_mismatch | ratio at least 0.90, 5 samples | 1.0 in all five samples, locked blind | met |
| lock_high_mismatch | ratio at least 0.90, 5 samples | 1.0 in all five samples, locked blind | met |
| search_time | at most 20 us, tt | 16.5 us | met |
| control_current | at most 1.5 uA, tt | 0.76 uA | met |
| bias_startup | at most 2 us | 0.80 us (ss_cold); 0.56 us | met |
| limiter_peak | at most 1.98 V | 1.69 V (ff_hot); 1.67 V | met |
| model_agreement | at most 3 pp | model not built | pending |
| logic_bench, logic_reset | 0 | benches not built | pending |
| flow_setup, flow_hold, flow_route | slack 0, violations 0 | flow not written | pending |
| pce_high_stretch (stretch) | at least 35%, tt | 4.7% | not met |
| sensitivity_stretch (stretch) | at least 0 nA, tt | first cut, not rerun | not met |

The project's own rows, from the design review and the block budgets, are
given next.

| Row | Limit | Figure (worst corner) | State |
|---|---|---|---|
| lock_low_timeouts, lock_high_timeouts | at most 2 trials | 3 at every corner | pending |
| lock_low_informed, lock_high_informed | locked count's trial crossed | timed out at every corner | pending |
| sense_settled | gap at most 0.5 nA | 70 nA (ff_hot), 1.6 nA (ss_cold), none at tt | pending |
| pce_low_settled, pce_high_settled | gap at most 0.2 points | 0.73 (low, ff_hot); no settled value at tt (low) and ss_cold (high) | pending |
| device stress (no row yet) | at most 1.95 V | 2.95 V (tt, helper run of the stress bench) | pending part |
| novdd_backfeed | at most 1 uA into VDD | 8.8 uA (ff_hot); 4.8 uA (tt) | pending |
| clkstop_discharge_on, _off, enable_off | 1.5 V, 0.1 V, 0.1 V | 1.62 V, 42 uV, 1.5 uV | met |
| clkstop_current | at most 50 nA | 438 nA (ff_hot, read at 10 us) | pending |
| clkstop_settled | drift within 1 nA | -0.09 nA (ff_hot) | met |
| vmax_tracking | at most 100 mV | 161 mV (ss_cold); 7 mV | pending |
| comparator_delay, comparator_match | 300 ns, 50 ns | 259 ns, 33 ns (ss_cold) | met |
| divider_ratio_low, divider_ratio_high | 0.9, 0.8 within 0.005 | 0.90007, 0.80030 | met |
| limiter_clamp_low, limiter_clamp_high | 1.6 V to 1.95 V | 1.671 V (ff_hot), 1.939 V (ss_cold) | met |
| limiter_idle, limiter_leak | 50 nA at 1.5 V, 5 nA at 1.2 V | 23.0 nA, 2.05 nA (ff_hot) | met |
| limiter_stable_low | at most 10 mV | 1.13 mV (ff_hot) | met |

The lock rows hold only because every trial times out and the range's
largest count happens to be the best one at most corners; the timeout and
informed rows show this. The lock benches read their PCE over one window
after 400 ns, as before, to keep their CPU time, so their PCE is not shown
settled; the PCE benches read three windows and show how far the first-cut
figures still move. The redesign of the stage and its attempts are in
`doc/failures.rst`, and the review findings in `doc/design_review.rst`.

The five limiter rows of the second table are schematic figures from
`signoff sim signoff/bayrex.toml limit --corner C` at each of the three
corners, run on the limiter with the enable-gated detector. The
limiter_peak row of the first table was rerun on it with `signoff sim
signoff/bayrex.toml vmax --corner C` (schematic, first-cut array).

The short benches (comp, bias_start, divider, limit) were also run at
crossings of process, supply, temperature and resistor corner, in the
generated table `doc/crossed.rst`. Three rows are missed there and stand in
`signoff/pending` under the keys `bayrex:crossed:*`.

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
`signoff sim` on this machine with one ngspice thread per run while the
design was in progress, is given below. The runs were nearly all CPU time.
The lock times come from the CI run.

| Bench | Corner | Time of one run |
|---|---|---|
| sense, sense_m20 | tt | about 27 min each at 4 us and 20 ps (helper run); now 2.4 us at 40 ps |
| stress | tt | about 44 min (seven cases) |
| pce_low | tt | about 11 min (nine array runs, three windows; eight runs sharing the cores) |
| pce_high | tt | about 9 min (nine array runs, three windows; eight runs sharing the cores) |
| leak | ff_hot | 31 s (six counts) |
| lock_low | tt | about 33 min (30 min whole circuit to LOCK at 16.5 us, 3 min PCE runs) |
| lock_high | tt | about 45 min, with eight runs sharing eight cores |
| bias_start | tt | 7 s |
| vmax | tt | 405 s |
| novdd | tt | 272 s |
| clkstop | tt | 59 s (10 us) |
| vmax_track | tt | 15 s |
| comp | tt | 13 s |
| divider | tt | 21 s |

The whole circuit (about 190 transistors, the logic through d_cosim) runs at
about 110 s of CPU per simulated microsecond with a 40 ps step. Every lock
run lasts the full 128-clock recharge limit of each trial because no trial
reaches the window, so a whole `signoff run` with its 16 lock runs (three
corners and five mismatch samples for each range) took 91 minutes on eight
cores in CI, far over the 30-minute aim and within the 120-minute limit.

The sensitivity benches use a 40 ps step: a 4 us helper run at ss_cold read 10.24 nA with it against 10.31 nA with 20 ps.

The PCE runs use a 20 ps step. One schematic comparison at tt found that a 40 ps step
moves PCE by 0.05 points in the high range (4.681% against 4.734%, three
stages) and 0.002 points in the low range (0.4927% against 0.4950%, six
stages), under the 0.2-point bound, so the whole-circuit runs use 40 ps.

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
| `doc/` | design review table, design failures, crossed-corner table |
