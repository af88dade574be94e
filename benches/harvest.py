#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# harvest.py  PCE and whole-circuit lock benches
# ---------------------------------------------------------------------------
"""Command benches for signoff.

    python3 benches/harvest.py pce low|high
    python3 benches/harvest.py lock low|high

Decks are written into $SIGNOFF_DIR with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST included, run with ngspice in batch mode, and reduced
with bayrex.measure. Every figure is printed as 'name = value'.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bayrex import measure  # noqa: E402
from bayrex.measure import MeasureError  # noqa: E402

F_RF = 900e6

# d_cosim output vectors in port order, most significant bit first
OUTPUTS = (["parkb6", "parkb5", "parkb4", "parkb3", "parkb2",
            "selb6", "selb5", "selb4", "selb3", "selb2", "selb1",
            "ena", "dish", "disl", "park6", "park5", "park4", "park3", "park2",
            "sel6", "sel5", "sel4", "sel3", "sel2", "sel1", "lock", "code2", "code1", "code0",
            "parkwb3", "parkwb2", "parkwb1", "parkw3", "parkw2", "parkw1"])
CLOCK_NS = 31.25

# ---------------------------------------------------------------- ranges
RANGES = {
    "low": dict(counts=(6, 5, 4), dbm=-15, load=200e3, c_store=22e-12,
                match="rf_low.inc", guess=0.8, range_pin=0),
    "high": dict(counts=(3, 2, 1), dbm=0, load=5.1e3, c_store=1e-9,
                 match="rf_high.inc", guess=1.0, range_pin=1),
}

SETTLE_NS = 150
MEASURE_NS = 400
STEP_PS = 20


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


def array_circuit(settings, count, vdd, v_start):
    """Rectifier with its drivers, VMAX, limiter and discharge, search blocks left out."""
    lines = [
        f".param rf_dbm = {settings['dbm']}",
        f".include {ROOT / 'benches' / settings['match']}",
        "Vpin rf pin 0",
        f"Vdd vdd 0 {vdd}",
        "XARR pin vrf vmax 0 tn1 tn2 tn3 tn4 tn5 tn6 tp1 tp2 tp3 tp4 tp5 tp6",
        "+ pk2 pk3 pk4 pk5 pk6 pkb2 pkb3 pkb4 pkb5 pkb6 pw1 pw2 pw3 pwb1 pwb2 pwb3 bayrex_array",
        "XVMAX vdd vrf vmax 0 bayrex_vmax",
        "XLIM vrf 0 bayrex_limit",
        "XDIS vrf disl dish 0 bayrex_discharge",
        "XDRV sel1 sel2 sel3 sel4 sel5 sel6 selb1 selb2 selb3 selb4 selb5 selb6",
        "+ park2 park3 park4 park5 park6 parkb2 parkb3 parkb4 parkb5 parkb6 0 0 disl dish",
        "+ tn1 tn2 tn3 tn4 tn5 tn6 tp1 tp2 tp3 tp4 tp5 tp6",
        "+ pk2 pk3 pk4 pk5 pk6 pkb2 pkb3 pkb4 pkb5 pkb6 vdd vmax 0",
        "+ parkw1 parkw2 parkw3 parkwb1 parkwb2 parkwb3 pw1 pw2 pw3 pwb1 pwb2 pwb3 bayrex_driver",
        f"Cstore vrf 0 {settings['c_store']}",
        f"Rload vrf vload {settings['load']}",
        "Vload vload 0 0",
    ]
    lines += control_sources(count, vdd)
    conditions = [f"v(vrf)={v_start:.4f}", f"v(vmax)={max(vdd, v_start):.4f}"]
    for stage in range(1, 7):
        level = v_start * stage / count if stage <= count else max(vdd, v_start)
        conditions.append(f"v(xarr.out{stage})={level:.4f}")
    lines.append(".ic " + " ".join(conditions))
    return lines


def net_current(settings, count, vdd, v_start, tag):
    """Net current into C_store (A) at V_RF near v_start, from a short run."""
    body = array_circuit(settings, count, vdd, v_start) + [
        ".control", "set num_threads=1", "set wr_singlescale",
        f"tran {STEP_PS}p {SETTLE_NS}n 0 {STEP_PS}p",
        f"wrdata {tag}.txt v(vrf)", ".endc"]
    folder, _ = run_deck(tag, "\n".join(body))
    record = measure.read_wrdata(folder / f"{tag}.txt", ["vrf"])
    t = record["t"]
    late = t >= t[-1] - 50e-9
    slope = (record["vrf"][late][-1] - record["vrf"][late][0]) / (t[late][-1] - t[late][0])
    return settings["c_store"] * slope


def settled_voltage(settings, count, vdd, tag):
    """Secant estimate of the V_RF where the net current into C_store is zero."""
    first, second = settings["guess"], settings["guess"] + 0.3
    current_first = net_current(settings, count, vdd, first, f"{tag}_a")
    current_second = net_current(settings, count, vdd, second, f"{tag}_b")
    if current_first == current_second:
        return first
    estimate = first - current_first * (second - first) / (current_second - current_first)
    return min(max(estimate, 0.2), 1.9)


def pce_at(settings, count, vdd, tag):
    v_start = settled_voltage(settings, count, vdd, tag)
    body = array_circuit(settings, count, vdd, v_start) + [
        ".control", "set num_threads=1", "set wr_singlescale",
        f"tran {STEP_PS}p {MEASURE_NS}n 0 {STEP_PS}p",
        f"wrdata {tag}.txt v(vrf) i(Vload) v(pin) i(Vpin)", ".endc"]
    folder, _ = run_deck(tag, "\n".join(body))
    record = measure.read_wrdata(folder / f"{tag}.txt", ["vrf", "iload", "vpin", "ipin"])
    efficiency = measure.pce(record["t"], record["vrf"], record["iload"], settings["c_store"],
                             measure.available_power_w(settings["dbm"]), F_RF)
    resistance, capacitance = measure.parallel_rc(
        measure.input_admittance(record["t"], record["vpin"], record["ipin"], F_RF), F_RF)
    return efficiency, resistance, capacitance, float(record["vrf"][-1])


def pce_sweep(name, settings, vdd):
    results = {}
    for count in settings["counts"]:
        results[count] = pce_at(settings, count, vdd, f"{name}{count}")
        efficiency, resistance, capacitance, v_end = results[count]
        print(f"pce{count}_pct = {100 * efficiency:.3f}")
        print(f"vrf{count}_v = {v_end:.4f}")
    best = max(results, key=lambda count: results[count][0])
    print(f"best_count = {best}")
    print(f"pce_pct = {100 * results[best][0]:.3f}")
    print(f"rin_kohm = {results[best][1] / 1e3:.3f}")
    print(f"cin_pf = {results[best][2] * 1e12:.4f}")
    return results, best


# ---------------------------------------------------------------- whole circuit
def whole_circuit(settings, vdd, v_start, stop_us):
    clock = CLOCK_NS
    vvp = ROOT / "build" / "rtl" / "bayrex_cosim.vvp"
    if not vvp.exists():
        raise BenchError(f"{vvp} is missing; run make cosim")
    range_level = vdd if settings["range_pin"] else 0
    lines = [
        f".param rf_dbm = {settings['dbm']}",
        f".include {ROOT / 'benches' / settings['match']}",
        f"Vdd vdds 0 {vdd}",
        "Rdd vdds vdd 0.5",
        "Cdd vdd 0 20p",
        "Vref vrefs 0 {vref}",
        "Rref vrefs vref 1k",
        "XANA rf vrf vdd 0 vref range_a ena_a disl_a dish_a",
        "+ sel1_a sel2_a sel3_a sel4_a sel5_a sel6_a selb1_a selb2_a selb3_a selb4_a selb5_a selb6_a",
        "+ park2_a park3_a park4_a park5_a park6_a parkb2_a parkb3_a parkb4_a parkb5_a parkb6_a",
        "+ parkw1_a parkw2_a parkw3_a parkwb1_a parkwb2_a parkwb3_a",
        "+ cmplo_a cmphi_a bayrex_analog",
        f"Cstore vrf 0 {settings['c_store']}",
        f"Rload vrf 0 {settings['load']}",
        "* logic pins through 1 kohm with 1 ns edges",
        f"Vclk clks 0 pulse(0 {vdd} 0 1n 1n {clock / 2 - 1}n {clock}n)",
        "Rclk clks clk_a 1k",
        f"Ven ens 0 pwl(0 0 200n 0 201n {vdd})",
        "Ren ens en_a 1k",
        f"Vrange ranges 0 {range_level}",
        "Rrange ranges range_a 1k",
        "Cpins clk_a 0 5f",
        "Cpins2 en_a 0 5f",
        "Cpins3 range_a 0 5f",
        "Ain [clk_a en_a range_a cmplo_a cmphi_a] [clk en range cmplo cmphi] pin_in",
        f"Aout [{' '.join(OUTPUTS)}]",
        f"+ [{' '.join(name + '_d' for name in OUTPUTS)}] pin_out",
        f".model pin_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}",
        f".model pin_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n",
        "* standard-cell output resistance between the bridges and the drivers",
        *[f"R{name} {name}_d {name}_a 1k" for name in OUTPUTS],
        "Asearch [cmphi cmplo range en clk]",
        f"+ [{' '.join(OUTPUTS)}] search",
        f".model search d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"]",
    ]
    lines += [
        "* LOCK delayed by about 70 ns ends the run, so the code bits have settled",
        "Rlate lock_a lock_late 100k",
        "Clate lock_late 0 1p",
    ]
    count = settings["counts"][0]
    conditions = [f"v(vrf)={v_start:.4f}"]
    for stage in range(1, count + 1):
        conditions.append(f"v(xana.xarray.out{stage})={v_start * stage / count:.4f}")
    lines.append(".ic " + " ".join(conditions))
    lines += [
        ".control", "set num_threads=1", "set wr_singlescale",
        "* XSPICE devices cut trtol to 1 by default; 7 is the analog default and",
        "* halves the run, while breakpoints still mark every digital event",
        "option xtrtol=7",
        "* Gear integration rides through the tap and park switching between trials",
        "option method=gear",
        "stop when v(lock_late) > 0.9",
        f"tran 40p {stop_us}u 0 40p",
        "wrdata whole.txt v(lock_a) v(code0_a) v(code1_a) v(code2_a) i(Vdd) i(Vref) v(vrf)"
        " v(ena_a) v(cmplo_a) v(cmphi_a) v(disl_a) v(dish_a)",
        ".endc",
    ]
    return "\n".join(lines)


def reduce_whole(path, log, vdd):
    """Print code, lock time, control current and trial scores; return the code."""
    record = measure.read_wrdata(path, ["lock", "code0", "code1", "code2", "idd", "iref", "vrf",
                                        "ena", "cmplo", "cmphi", "disl", "dish"])
    t = record["t"]
    if record["lock"][-1] < 0.9:
        raise BenchError("LOCK did not rise within the run")
    en_time = 200.5e-9
    lock_time = measure.crossing_time(t, record["lock"], 0.9, "rising")
    code = sum(2 ** bit for bit in range(3) if record[f"code{bit}"][-1] > vdd / 2)
    during = (t >= en_time) & (t <= lock_time)
    supply = -(record["idd"] + record["iref"])
    charge = np.sum(0.5 * (supply[during][1:] + supply[during][:-1]) * np.diff(t[during]))
    control = charge / (t[during][-1] - t[during][0])
    print(f"code = {code}")
    print(f"lock_us = {(lock_time - en_time) * 1e6:.4f}")
    print(f"ictl_ua = {control * 1e6:.4f}")
    for line in log.splitlines():
        match = re.match(r"^\s*(score\d|timeouts)\s*=\s*(\d+)\s*$", line)
        if match:
            print(f"{match.group(1)} = {match.group(2)}")
    return code


def lock_bench(range_name):
    settings = RANGES[range_name]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    _, _, _, vdd = environment()

    # Storage node starts above the window at tt and ff_hot and below it at ss_cold.
    v_start = 0.2 if corner.startswith("ss") else 1.0
    print(f"vstart_v = {v_start}")
    folder, log = run_deck("whole", whole_circuit(settings, vdd, v_start, 30))
    code = reduce_whole(folder / "whole.txt", log, vdd)
    results, best = pce_sweep("pce", settings, vdd)
    if code not in results:
        raise BenchError(f"locked code {code} is outside the range's counts")
    print(f"pce_ratio = {results[code][0] / results[best][0]:.4f}")


# ---------------------------------------------------------------- entry
def main(argv):
    if len(argv) != 3 or argv[1] not in ("pce", "lock") or argv[2] not in RANGES:
        print("usage: harvest.py pce|lock low|high", file=sys.stderr)
        return 2
    try:
        if argv[1] == "pce":
            _, _, _, vdd = environment()
            pce_sweep("pce", RANGES[argv[2]], vdd)
        else:
            lock_bench(argv[2])
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
