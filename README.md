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

The table below holds every row of the specification and the project's own
rows, with the figure of the run named beside it. All figures are from
schematic simulations (`signoff sim signoff/bayrex.toml BENCH --corner C`)
made while this version was designed; none is extracted, because the array is
not drawn yet. The full sign-off run in CI prints every figure at every
corner. A row marked pending stands in `signoff/pending` with its reason.

RESULTS_TABLE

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

Each bench's CPU time at one corner, measured with `signoff sim` on this
machine (one ngspice thread per run), is given below.

CPU_TABLE

## 5. Repository

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block |
| `rtl/` | search logic and its d_cosim wrapper |
| `benches/` | ngspice decks, the RF source and match, `harvest.py` (PCE and lock benches) |
| `bayrex/` | `measure.py`, the PCE, input-impedance and charge-time extraction |
| `tests/` | unit tests and the inputs they write (`tests/cases/`) |
| `signoff/` | `bayrex.toml`, the locked `bayrex.limits.toml`, `pending` |
| `doc/` | design review table and design failures |
