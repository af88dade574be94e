#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# harvest.py  PCE benches and the shared deck runner
# ---------------------------------------------------------------------------
"""Command benches for signoff.

    python3 benches/harvest.py pce low|high

Decks are written into $SIGNOFF_DIR with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST included, run with ngspice in batch mode, and reduced
with bayrex.measure. Every figure is printed as 'name = value'. The
whole-circuit benches in whole.py use the same runner and PCE sweep.
"""

import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bayrex import measure  # noqa: E402
from bayrex.measure import MeasureError  # noqa: E402

F_RF = 900e6

# ---------------------------------------------------------------- ranges
# step_ps is the time step (trapezoidal integration) of the pce benches and
# of the lock benches' PCE runs after LOCK, the coarsest that moves each
# count's PCE by less than the 0.2-point settling bound against 20 ps. A coarse trapezoidal step detunes the series match:
# at 100 ps the low range's four stages read 3.126% against 3.479%, and the
# high range's counts 3 and 2 read 0.38 and 0.42 points low. At 60 ps every
# count of either range moved by 0.14 points or less (design failures,
# entries 42 and 44).
RANGES = {
    "low": dict(counts=(6, 5, 4), dbm=-15, load=200e3, c_store=22e-12, c_pce=2e-12,
                match="rf_low.inc", guess={6: 0.68, 5: 0.72, 4: 0.75}, range_pin=0,
                step_ps=60),
    "high": dict(counts=(3, 2, 1), dbm=0, load=5.1e3, c_store=1e-9, c_pce=20e-12,
                 match="rf_high.inc", guess={3: 0.75, 2: 0.85, 1: 1.13}, range_pin=1,
                 step_ps=60),
}

# The windows start after 0.7 us: at 0 dBm V_RF dips by about 0.1 V between
# 0.3 us and 0.6 us from the start state and has settled by 0.7 us (design
# failures, entry 32).
LEAD_NS = 700
WINDOW_CYCLES = 200
# The lock benches read one window ending here, to keep their CPU time, after
# the dip of V_RF at 0 dBm; their PCE is not shown settled.
SINGLE_NS = 900
# windows that agree this closely (points) count as settled, with their spread as the gap
FLAT_PP = 0.02
# Step of the model bench's runs and of the start state: 40 ps moved the high
# range's single-window PCE at tt by -0.11, -0.03 and +0.03 points (counts 3,
# 2, 1) against 20 ps, and C_in by 0.3%, in half the time
STEP_PS = 40


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- simulation
def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run through signoff") from None


def run_deck(name, body):
    folder, header, netlist, _ = environment()
    deck = pathlib.Path(folder) / f"{name}.sp"
    deck.write_text(f"{name}\n.include {header}\n.include {netlist}\n{body}\n.end\n")
    log = pathlib.Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    failed = re.search(r"^\s*(Error|error)\b|aborted|Timestep too small", text, re.MULTILINE)
    # A 'stop when' breakpoint also reports the run as interrupted.
    interrupted = "simulation interrupted" in text and "condition met" not in text
    if result.returncode != 0 or failed or interrupted:
        raise BenchError(f"ngspice failed on {deck.name}; see {log.name}")
    return pathlib.Path(folder), text


def control_sources(count, vdd):
    lines = []
    for stage in range(1, 7):
        level = vdd if stage == count else 0
        lines.append(f"Vsel{stage} sel{stage} 0 {level}")
        lines.append(f"Vselb{stage} selb{stage} 0 {vdd - level}")
    for stage in range(2, 7):
        level = vdd if stage > count else 0
        lines.append(f"Vpark{stage} park{stage} 0 {level}")
        lines.append(f"Vparkb{stage} parkb{stage} 0 {vdd - level}")
    # wide slices run in the high range only, up to the count
    for stage in range(1, 4):
        level = 0 if stage <= count <= 3 else vdd
        lines.append(f"Vparkw{stage} parkw{stage} 0 {level}")
        lines.append(f"Vparkwb{stage} parkwb{stage} 0 {vdd - level}")
    return lines


# Start state of the rectifier: benches/start_state.json, made by
# benches/start_state.py from long runs of this deck at each locked corner
# (the tt state stands in at other corners). Each running stage's output
# starts at a fraction of V_RF, and its V_AUX (gr), clamp reference (gh),
# clamp gate mean (gc) and pump-node mean (x) start that far below its
# output; the wide slice's nodes start below OUT1. The pump node must start
# with the clamp gate, since the bootstrap capacitor holds their difference.
# The windows still show whether a run settled. The tables below seed the
# generator where the file holds no state: window means of 1.3 us to 2 us
# runs at tt (design failures, entry 32).
STATE_FILE = ROOT / "benches" / "start_state.json"
OUT_FRACTIONS = {6: (0.21, 0.42, 0.64, 0.76, 0.88), 5: (0.26, 0.51, 0.75, 0.87),
                 4: (0.29, 0.57, 0.83), 3: (0.6, 0.81), 2: (0.7,), 1: ()}
START_LOW = dict(gr=0.15, gh=0.11, gc=0.27, x=0.11)
START_HIGH = {
    1: ([dict(gr=0.194, gh=0.135, gc=0.952, x=0.663)],
        dict(gr=0.230, gc=0.846, x=0.640)),
    2: ([dict(gr=0.166, gh=0.110, gc=0.670, x=0.384), dict(gr=0.177, gh=0.129, gc=0.647, x=0.100)],
        dict(gr=0.200, gc=0.587, x=0.385)),
    3: ([dict(gr=0.17, gh=0.12, gc=0.56, x=0.32), dict(gr=0.187, gh=0.141, gc=0.514, x=0.053),
         dict(gr=0.201, gh=0.156, gc=0.514, x=0.067)],
        dict(gr=0.20, gc=0.48, x=0.32)),
}
PARKED_NODES = ("gr", "gh", "gc")


def range_of(count):
    return next(name for name, settings in RANGES.items() if count in settings["counts"])


def start_state(count):
    """State to start a run of `count` stages from, for the corner being run."""
    name = range_of(count)
    saved = json.loads(STATE_FILE.read_text()) if STATE_FILE.exists() else {}
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    for key in (corner, "tt"):
        state = saved.get(key, {}).get(name, {}).get(str(count))
        if state:
            return state
    if name == "high":
        stages, wide = START_HIGH[count]
    else:
        stages, wide = [START_LOW] * count, None
    state = dict(vrf=RANGES[name]["guess"][count], fractions=list(OUT_FRACTIONS[count]), stages=stages)
    if wide:
        state["wide"] = wide
    return state


def start_voltage(settings, count):
    return start_state(count)["vrf"]


def stage_conditions(prefix, count, v_start, vmax):
    """Initial conditions of the stage outputs, their gate nodes and pump nodes."""
    state = start_state(count)
    fractions = list(state["fractions"]) + [1.0]
    conditions = []
    for stage in range(1, 7):
        if stage <= count:
            out = v_start * fractions[stage - 1]
            conditions.append(f"v({prefix}.out{stage})={out:.4f}")
            conditions += [f"v({prefix}.{node}{stage})={out - offset:.4f}"
                           for node, offset in state["stages"][stage - 1].items()]
        else:
            conditions.append(f"v({prefix}.out{stage})={vmax:.4f}")
            conditions += [f"v({prefix}.{node}{stage})={vmax:.4f}" for node in PARKED_NODES]
    if "wide" in state:
        out = v_start * fractions[0]
        conditions += [f"v({prefix}.{node}w)={out - offset:.4f}" for node, offset in state["wide"].items()]
    return conditions


# The array's schematic, its subcircuits renamed, beside the drawn array's
# extraction that signoff supplies, for the input capacitance before layout
SCHEMATIC_CELLS = ("bayrex_array", "bayrex_stage", "bayrex_park", "bayrex_wide")
SCHEMATIC_SUFFIX = "_schematic"
SCHEMATIC_NAME = "bayrex_array" + SCHEMATIC_SUFFIX


def schematic_array():
    """Write the array's schematic into the run folder and return its path."""
    text = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in SCHEMATIC_CELLS)
    names = "|".join(SCHEMATIC_CELLS)
    text = re.sub(rf"\b({names})\b(?!\.spice)", rf"\g<1>{SCHEMATIC_SUFFIX}", text)
    if not re.search(rf"^\.subckt\s+{SCHEMATIC_NAME}\s", text, flags=re.MULTILINE):
        raise BenchError(f"no {SCHEMATIC_NAME} subcircuit in the array's schematic")
    path = pathlib.Path(environment()[0]) / f"{SCHEMATIC_NAME}.spice"
    path.write_text(text)
    return path


def array_circuit(settings, count, vdd, v_start, array="bayrex_array"):
    """Rectifier with its drivers, VMAX, limiter and discharge, search blocks left out."""
    lines = [] if array == "bayrex_array" else [f".include {schematic_array()}"]
    lines += [
        f".param rf_dbm = {settings['dbm']}",
        f".include {ROOT / 'benches' / settings['match']}",
        "Vpin rf pin 0",
        f"Vdd vdd 0 {vdd}",
        "XARR pin vrf vmax 0 tn1 tn2 tn3 tn4 tn5 tn6 tp1 tp2 tp3 tp4 tp5 tp6",
        f"+ pk2 pk3 pk4 pk5 pk6 pkb2 pkb3 pkb4 pkb5 pkb6 pw1 pw2 pw3 pwb1 pwb2 pwb3 {array}",
        "XVMAX vdd vrf vmax 0 bayrex_vmax",
        "XLIM vrf 0 bayrex_limit",
        "XDIS vrf disl dish 0 bayrex_discharge",
        "XDRV sel1 sel2 sel3 sel4 sel5 sel6 selb1 selb2 selb3 selb4 selb5 selb6",
        "+ park2 park3 park4 park5 park6 parkb2 parkb3 parkb4 parkb5 parkb6 0 0 disl dish",
        "+ tn1 tn2 tn3 tn4 tn5 tn6 tp1 tp2 tp3 tp4 tp5 tp6",
        "+ pk2 pk3 pk4 pk5 pk6 pkb2 pkb3 pkb4 pkb5 pkb6 vdd vmax 0",
        "+ parkw1 parkw2 parkw3 parkwb1 parkwb2 parkwb3 pw1 pw2 pw3 pwb1 pwb2 pwb3 bayrex_driver",
        f"Cpce vrf 0 {settings['c_pce']}",
        f"Rload vrf vload {settings['load']}",
        "Vload vload 0 0",
    ]
    lines += control_sources(count, vdd)
    vmax = max(vdd, v_start)
    conditions = [f"v(vrf)={v_start:.4f}", f"v(vmax)={vmax:.4f}"]
    conditions += stage_conditions("xarr", count, v_start, vmax)
    lines.append(".ic " + " ".join(conditions))
    return lines


def pce_at(settings, count, vdd, tag, windows=3, array="bayrex_array", step_ps=STEP_PS, v_start=None):
    """PCE, pin share and rectifier efficiency over the last `windows` windows of 200 RF cycles.

    The run loads V_RF with the range's resistor and a small capacitor, so
    V_RF settles within the run (time constant 0.1 us to 0.4 us) instead of
    the 4 us to 5 us of the storage capacitor, whose size bears on the charge
    time and not on the settled PCE. v_start, if given, replaces the start
    state's V_RF.
    """
    if v_start is None:
        v_start = start_voltage(settings, count)
    span = WINDOW_CYCLES / F_RF
    stop = LEAD_NS * 1e-9 + 3 * span if windows == 3 else SINGLE_NS * 1e-9
    body = array_circuit(settings, count, vdd, v_start, array) + [
        ".control", "set num_threads=1", "set wr_singlescale",
        "save v(vrf) i(Vload) v(pin) i(Vpin)",
        f"tran {step_ps}p {stop * 1e9:.3f}n 0 {step_ps}p",
        f"wrdata {tag}.txt v(vrf) i(Vload) v(pin) i(Vpin)", ".endc"]
    folder, _ = run_deck(tag, "\n".join(body))
    record = measure.read_wrdata(folder / f"{tag}.txt", ["vrf", "iload", "vpin", "ipin"])
    available = measure.available_power_w(settings["dbm"])
    readings = []
    for index in range(windows):
        end = stop - (windows - 1 - index) * span
        inside = record["t"] <= end + 0.5 * step_ps * 1e-12
        t = record["t"][inside]
        efficiency = measure.pce(t, record["vrf"][inside], record["iload"][inside],
                                 settings["c_pce"], available, F_RF, WINDOW_CYCLES)
        pin = measure.mean_power(t, record["vpin"][inside], record["ipin"][inside],
                                 F_RF, WINDOW_CYCLES)
        readings.append((efficiency, pin))
    values = [100 * efficiency for efficiency, _ in readings]
    if len(values) == 1 or max(values) - min(values) <= FLAT_PP:
        settled = measure.Settled(values[-1], values[-1], max(values) - min(values))
    else:
        try:
            settled = measure.settled(values)
        except measure.NotSettled as error:
            return dict(pce=None, last=values[-1] / 100, step=(values[-1] - values[-2]) / 100,
                        reason=str(error), vrf=float(record["vrf"][-1]))
    pin = readings[-1][1]
    resistance, capacitance = measure.parallel_rc(
        measure.input_admittance(record["t"], record["vpin"], record["ipin"], F_RF), F_RF)
    return dict(pce=settled.value / 100, last=settled.last / 100, gap=settled.gap / 100,
                pin_share=pin / available, rect=readings[-1][0] * available / pin,
                rin=resistance, cin=capacitance, vrf=float(record["vrf"][-1]))


# A count whose windows do not settle is ruled out of the best count only
# when its last window, moved on by ten more of its last steps, stays below
# the best settled count; otherwise the sweep is undecided.
RULE_OUT_STEPS = 10


def best_settled(results):
    settled = {count: result for count, result in results.items() if result["pce"] is not None}
    if not settled:
        reasons = "; ".join(f"count {count}: {result['reason']}" for count, result in results.items())
        raise BenchError(f"no count settled ({reasons})")
    best = max(settled, key=lambda count: settled[count]["pce"])
    for count, result in results.items():
        if result["pce"] is None:
            bound = result["last"] + RULE_OUT_STEPS * abs(result["step"])
            if bound >= settled[best]["pce"]:
                raise BenchError(f"count {count} did not settle ({result['reason']}) and may be the best")
            print(f"count {count} not settled, ruled out below {100 * bound:.2f}%: {result['reason']}",
                  file=sys.stderr)
    return best


def pce_sweep(name, settings, vdd, windows=3):
    """PCE at each of the range's counts, at the range's step."""
    step_ps = settings["step_ps"]
    results = {}
    for count in settings["counts"]:
        result = results[count] = pce_at(settings, count, vdd, f"{name}{count}", windows, step_ps=step_ps)
        if result["pce"] is not None:
            print(f"pce{count}_pct = {100 * result['pce']:.3f}")
        print(f"pce{count}_last_pct = {100 * result['last']:.3f}")
        print(f"vrf{count}_v = {result['vrf']:.4f}")
    best = best_settled(results)
    result = results[best]
    print(f"best_count = {best}")
    print(f"pce_pct = {100 * result['pce']:.3f}")
    if windows == 3:
        gaps = [result["gap"] for result in results.values() if result["pce"] is not None]
        print(f"settle_gap_pp = {100 * max(gaps):.4f}")
    print(f"pin_pct = {100 * result['pin_share']:.3f}")
    print(f"rect_pct = {100 * result['rect']:.3f}")
    print(f"rin_kohm = {result['rin'] / 1e3:.3f}")
    print(f"cin_pf = {result['cin'] * 1e12:.4f}")
    return {count: (results[count]["pce"],) for count in results if results[count]["pce"] is not None}, best


def schematic_input(settings, count, vdd):
    """R_in and C_in of the array's schematic at the best count, one window."""
    result = pce_at(settings, count, vdd, f"schematic{count}", windows=1, array=SCHEMATIC_NAME,
                    step_ps=settings["step_ps"])
    print(f"rin_schematic_kohm = {result['rin'] / 1e3:.3f}")
    print(f"cin_schematic_pf = {result['cin'] * 1e12:.4f}")


# ---------------------------------------------------------------- entry
def main(argv):
    if len(argv) != 3 or argv[1] != "pce" or argv[2] not in RANGES:
        print("usage: harvest.py pce low|high", file=sys.stderr)
        return 2
    try:
        _, _, _, vdd = environment()
        settings = RANGES[argv[2]]
        _, best = pce_sweep("pce", settings, vdd)
        schematic_input(settings, best, vdd)
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
