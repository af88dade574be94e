#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# whole.py  Whole-circuit lock and clock-stop benches
# ---------------------------------------------------------------------------
"""Command benches for signoff.

    python3 benches/whole.py lock low|high
    python3 benches/whole.py clkstop

Every figure is printed as 'name = value'.
"""

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from bayrex import measure  # noqa: E402
from bayrex.measure import MeasureError  # noqa: E402
from harvest import RANGES, BenchError, environment, pce_sweep, run_deck, stage_conditions  # noqa: E402

# d_cosim output vectors in port order, most significant bit first
OUTPUTS = (["parkb6", "parkb5", "parkb4", "parkb3", "parkb2",
            "selb6", "selb5", "selb4", "selb3", "selb2", "selb1",
            "ena", "dish", "disl", "park6", "park5", "park4", "park3", "park2",
            "sel6", "sel5", "sel4", "sel3", "sel2", "sel1", "lock", "code2", "code1", "code0",
            "parkwb3", "parkwb2", "parkwb1", "parkw3", "parkw2", "parkw1"])
CLOCK_NS = 31.25
EN_RISE_NS = 200
WORST_SCORE = 128
# Time steps of the whole-circuit run by range, with trapezoidal integration.
# Gear integration at 60 ps damped the RF and the matches: against
# trapezoidal steps of 20 ps, one 900 ns window read 32% to 42% low at counts
# 4 to 6 and 6.6% to 15% low at counts 1 to 3. Trapezoidal steps of 80 ps in
# the low range read 5.0% to 13.5% low, and of 100 ps in the high range 0% to
# 7.4% low (count 1: 29.398% against 29.390%; count 3: 4.809% against
# 5.192%), in 0.78 and 0.64 of the CPU time of Gear at 60 ps. The locked
# code comes from this run and the PCE ratio from the PCE runs below; at
# 100 ps both ranges locked the same codes with the same timeouts as Gear at
# 60 ps at tt and ff_hot (design failures, entry 44).
WHOLE_STEP_PS = {"low": 80, "high": 100}

# ---------------------------------------------------------------- recorded vectors
# Every long deck saves only what it writes, to keep the raw data small.
LOCK_VECTORS = {
    "lock": "v(lock_a)", "code0": "v(code0_a)", "code1": "v(code1_a)", "code2": "v(code2_a)",
    "idd": "i(Vdd)", "iref": "i(Vref)", "vrf": "v(vrf)", "ena": "v(ena_a)",
    "cmplo": "v(cmplo_a)", "cmphi": "v(cmphi_a)", "disl": "v(disl_a)", "dish": "v(dish_a)",
}
CLKSTOP_VECTORS = {"disl": "v(xana.disl)", "ena": "v(ena_a)", "idd": "i(Vdd)", "iref": "i(Vref)"}

# ---------------------------------------------------------------- clock-stop timing
# EN falls during the first trial's discharge. The clock makes one more
# (falling) edge at 2.609 us and stops. The supply current still moves by
# tens of nA for about 2 us after that, so it is read at 10 us and its drift
# over the last microsecond is printed.
CLKSTOP_EN_FALL_NS = 2600
CLKSTOP_CLOCK_STOP_NS = 2615
CLKSTOP_END_NS = 10000


# ---------------------------------------------------------------- wiring
def cosim_image():
    """Link the logic image into the run folder and return the name that the deck uses."""
    image = ROOT / "build" / "rtl" / "bayrex_cosim.vvp"
    if not image.exists():
        raise BenchError(f"{image} is missing; run make cosim")
    # ngspice lowercases the d_cosim arguments, so the deck names a lowercase
    # link in the run folder rather than the project path.
    link = pathlib.Path(environment()[0]) / "bayrex_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    return f"./{link.name}"


def whole_circuit(vdd, range_level, en_wave, clock_stop_ns=None):
    """bayrex_analog with its supplies and the search logic; RF and V_RF are left to the caller."""
    image = cosim_image()
    clock = f"pulse(0 {vdd} 0 1n 1n {CLOCK_NS / 2 - 1}n {CLOCK_NS}n)"
    lines = [
        f".include {ROOT / 'cells' / 'bayrex_analog.spice'}",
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
        "* logic pins through 1 kohm with 1 ns edges",
    ]
    if clock_stop_ns is None:
        lines.append(f"Vclk clks 0 {clock}")
    else:
        lines += [f"Vclkraw clkraw 0 {clock}",
                  f"Bclk clks 0 v = time < {clock_stop_ns}n ? v(clkraw) : 0"]
    lines += [
        "Rclk clks clk_a 1k",
        f"Ven ens 0 {en_wave}",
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
        f".model search d_cosim simulation=\"ivlng\" sim_args=[\"{image}\"]",
    ]
    return lines


def start_nodeset(v_rf):
    """Starting guesses for the operating point of the whole circuit.

    The switched-off divider string floats at V_RF; without its guesses the
    operating point at ss_cold wandered far enough for the resistor model's
    expression to overflow. The limiter's shunt gate and detector enable sit
    at VSS below the clamp; without their guesses the clock-stop deck at
    ss_cold settled on a non-physical point with the shunt gate at -45 kV
    and V_RF at -0.77 V (design failures, entry 34).
    """
    nodes = [f"v(xana.{node})={v_rf:.4f}" for node in ("tap", "xdiv.split", "xdiv.foot")]
    nodes += [f"v(xana.xlimit.{node})=0" for node in ("gate", "en")]
    return ".nodeset " + " ".join(nodes)


def lock_deck(settings, vdd, v_start, stop_us, step_ps):
    range_level = vdd if settings["range_pin"] else 0
    lines = [
        f".param rf_dbm = {settings['dbm']}",
        f".include {ROOT / 'benches' / settings['match']}",
        *whole_circuit(vdd, range_level, f"pwl(0 0 {EN_RISE_NS}n 0 {EN_RISE_NS + 1}n {vdd})"),
        f"Cstore vrf 0 {settings['c_store']}",
        f"Rload vrf 0 {settings['load']}",
        "* LOCK delayed by about 70 ns ends the run, so the code bits have settled",
        "Rlate lock_a lock_late 100k",
        "Clate lock_late 0 1p",
    ]
    count = settings["counts"][0]
    conditions = [f"v(vrf)={v_start:.4f}"]
    conditions += stage_conditions("xana.xarray", count, v_start, max(vdd, v_start))
    lines.append(".ic " + " ".join(conditions))
    lines.append(start_nodeset(v_start))
    written = " ".join(LOCK_VECTORS.values())
    lines += [
        ".control", "set num_threads=1", "set wr_singlescale",
        "* XSPICE devices cut trtol to 1 by default; 7 is the analog default and",
        "* halves the run, while breakpoints still mark every digital event",
        "option xtrtol=7",
        "* trapezoidal integration keeps the RF amplitude that Gear damps",
        "option method=trap",
        "* The first trial's switching stopped the extracted array's runs with a",
        "* collapsed time step at an output bridge; 1 Tohm from every node to",
        "* ground (1 pA at 1 V) carries them through",
        "option rshunt=1e12",
        f"save v(lock_late) {written}",
        "stop when v(lock_late) > 0.9",
        f"tran {step_ps}p {stop_us}u 0 {step_ps}p",
        f"wrdata whole.txt {written}",
        ".endc",
    ]
    return "\n".join(lines)


def clkstop_deck(vdd):
    """Low range, RF off, V_RF held above the window through 20 kohm."""
    en_wave = (f"pwl(0 0 {EN_RISE_NS}n 0 {EN_RISE_NS + 1}n {vdd} "
               f"{CLKSTOP_EN_FALL_NS}n {vdd} {CLKSTOP_EN_FALL_NS + 1}n 0)")
    written = " ".join(CLKSTOP_VECTORS.values())
    lines = [
        "Vrfoff rf 0 0",
        *whole_circuit(vdd, 0, en_wave, clock_stop_ns=CLKSTOP_CLOCK_STOP_NS),
        "Vhold vrfs 0 1.0",
        "Rhold vrfs vrf 20k",
        "Cstore vrf 0 22p",
        start_nodeset(1.0),
        ".control", "set num_threads=1", "set wr_singlescale",
        "option xtrtol=7",
        f"save {written}",
        f"tran 2n {CLKSTOP_END_NS}n 0 2n",
        f"wrdata clkstop.txt {written}",
        ".endc",
    ]
    return "\n".join(lines)


def run_whole(name, deck):
    """run_deck, and a failure when the logic did not load."""
    folder, log = run_deck(name, deck)
    if re.search(r"mismatched XSPICE/co-simulator|Unable to open input file", log):
        raise BenchError(f"the search logic did not load in {name}; see {name}.log")
    return folder, log


# ---------------------------------------------------------------- reduction
def window(t, y, start, stop):
    """Samples of y from start to stop, with both ends interpolated."""
    t = np.asarray(t, float)
    if stop <= start:
        raise BenchError(f"empty window {start:g} to {stop:g} s")
    # ngspice may end a femtosecond short of the stop time
    slack = 1e-6 * (stop - start)
    if t[0] > start + slack or t[-1] < stop - slack:
        raise BenchError(f"record from {t[0]:g} to {t[-1]:g} s misses {start:g} to {stop:g} s")
    start, stop = max(start, t[0]), min(stop, t[-1])
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    return grid, np.interp(grid, t, np.asarray(y, float))


def window_max(t, y, start, stop):
    return float(np.max(window(t, y, start, stop)[1]))


def window_mean(t, y, start, stop):
    grid, values = window(t, y, start, stop)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (grid[-1] - grid[0]))


def trial_report(log, counts):
    """Scores by count and the timeout count, from the logic's lines in the ngspice log."""
    scores = {}
    timeouts = None
    for line in log.splitlines():
        match = re.match(r"^\s*score(\d)\s*=\s*(\d+)\s*$", line)
        if match:
            scores[int(match.group(1))] = int(match.group(2))
        match = re.match(r"^\s*timeouts\s*=\s*(\d+)\s*$", line)
        if match:
            timeouts = int(match.group(1))
    missing = [count for count in counts if count not in scores]
    if missing or timeouts is None:
        raise BenchError(f"trial report incomplete: scores {scores}, timeouts {timeouts}")
    return scores, timeouts


def reduce_whole(path, log, vdd, counts):
    """Print code, lock time, control current and trial scores; return the code."""
    record = measure.read_wrdata(path, list(LOCK_VECTORS))
    t = record["t"]
    if record["lock"][-1] < 0.9:
        raise BenchError("LOCK did not rise within the run")
    en_time = (EN_RISE_NS + 0.5) * 1e-9
    lock_time = measure.crossing_time(t, record["lock"], 0.9, "rising")
    code = sum(2 ** bit for bit in range(3) if record[f"code{bit}"][-1] > vdd / 2)
    supply = -(record["idd"] + record["iref"])
    control = window_mean(t, supply, en_time, lock_time)
    scores, timeouts = trial_report(log, counts)
    if code not in scores:
        raise BenchError(f"locked code {code} has no trial score")
    print(f"code = {code}")
    print(f"lock_us = {(lock_time - en_time) * 1e6:.4f}")
    print(f"ictl_ua = {control * 1e6:.4f}")
    for count in counts:
        print(f"score{count} = {scores[count]}")
    print(f"timeouts = {timeouts}")
    print(f"locked_timeout = {int(scores[code] >= WORST_SCORE)}")
    return code


def reduce_clkstop(path):
    record = measure.read_wrdata(path, list(CLKSTOP_VECTORS))
    t = record["t"]
    fall = CLKSTOP_EN_FALL_NS * 1e-9
    end = CLKSTOP_END_NS * 1e-9
    supply = -(record["idd"] + record["iref"])
    current = window_mean(t, supply, end - 200e-9, end)
    earlier = window_mean(t, supply, end - 1200e-9, end - 1000e-9)
    print(f"dis_on_v = {window_max(t, record['disl'], fall - 150e-9, fall):.6g}")
    print(f"dis_off_v = {window_max(t, record['disl'], fall + 100e-9, end):.6g}")
    print(f"ena_off_v = {window_max(t, record['ena'], fall + 100e-9, end):.6g}")
    print(f"ictl_off_na = {current * 1e9:.6g}")
    print(f"ictl_drift_na = {(current - earlier) * 1e9:.6g}")


# ---------------------------------------------------------------- benches
def lock_bench(range_name):
    settings = RANGES[range_name]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    _, _, _, vdd = environment()

    # Storage node starts above the window at tt and ff_hot and below it at ss_cold.
    v_start = 0.2 if corner.startswith("ss") else 1.0
    print(f"vstart_v = {v_start}")
    folder, log = run_whole("whole", lock_deck(settings, vdd, v_start, 30, WHOLE_STEP_PS[range_name]))
    code = reduce_whole(folder / "whole.txt", log, vdd, settings["counts"])
    # The PCE runs after LOCK run at the range's pce step (harvest.RANGES).
    results, best = pce_sweep("pce", settings, vdd, windows=1)
    if code not in results:
        raise BenchError(f"locked code {code} is outside the range's counts")
    print(f"pce_ratio = {results[code][0] / results[best][0]:.4f}")


def clkstop_bench():
    _, _, _, vdd = environment()
    folder, _ = run_whole("clkstop", clkstop_deck(vdd))
    reduce_clkstop(folder / "clkstop.txt")


# ---------------------------------------------------------------- entry
def main(argv):
    lock = len(argv) == 3 and argv[1] == "lock" and argv[2] in RANGES
    if not lock and argv[1:] != ["clkstop"]:
        print("usage: whole.py lock low|high | whole.py clkstop", file=sys.stderr)
        return 2
    try:
        if lock:
            lock_bench(argv[2])
        else:
            clkstop_bench()
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
