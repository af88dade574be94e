#!/usr/bin/env python3
"""Settled rectifier state for the PCE and lock benches to start from.

    python3 benches/start_state.py CORNER RANGE COUNT [--us T]   one run, its state printed, its folder kept
    python3 benches/start_state.py --all [-j N]                  every corner, range and count,
                                                                 written to benches/start_state.json

Each run is the pce bench's own deck (benches/harvest.py) on the extracted
array (make extract) at one of the locked corners, started from the state in benches/start_state.json (or from
harvest.py's tables where it holds none) and run for T microseconds. The
window of the last 200 RF cycles gives each running stage's output as a
fraction of V_RF and its V_AUX (gr), clamp reference (gh), clamp gate (gc) and
pump node (x) as mean offsets below its output, and the wide slice's nodes
below OUT1. The stage bias nodes settle with time constants of about a
microsecond in the low range, where a 0.9 us bench cannot reach them; the
benches start here and their three windows still show whether they settled.
"""
import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import shutil
import sys
import tempfile
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from bayrex import measure  # noqa: E402

STATE = ROOT / "benches" / "start_state.json"
EXTRACTED = ROOT / "build" / "layout" / "bayrex_array.sim.spice"
ARRAY_FILES = ("bayrex_array", "bayrex_stage", "bayrex_park", "bayrex_wide")
RUN_US = {"low": 5.0, "high": 2.0}
STAGE_NODES = ("gr", "gh", "gc", "x")
WIDE_NODES = ("gr", "gc", "x")


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "bayrex.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def model_lines(process, rescap):
    """The kit's section for the process, with the passive corner swapped in as signoff does."""
    folder = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    text = (folder / "sky130.lib.spice").read_text().split("\n")
    try:
        start, stop = text.index(f".lib {process}"), text.index(f".endl {process}")
    except ValueError:
        raise RuntimeError(f"no section {process} in {folder / 'sky130.lib.spice'}") from None
    lines = []
    for line in text[start + 1:stop]:
        if not line.strip() or line.startswith("*"):
            continue
        line = re.sub(r"^\.include\s+(\S+)", lambda match: f".include {folder / match[1]}", line)
        if rescap != "typ":
            line = (line.replace("res_nom", f"res_{rescap}").replace("cap_nom", f"cap_{rescap}")
                    .replace("res_typical__cap_typical", f"res_{rescap}__cap_{rescap}"))
        lines.append(line)
    if not any(f"res_{rescap}" in line for line in lines) and rescap != "typ":
        raise RuntimeError(f"section {process} names no passive corner to replace")
    return lines


def header(corner):
    lines = [f"* {corner['name']}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             *model_lines(corner["process"], corner.get("res", "typ")),
             ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}",
             *(f".param {name}={value}" for name, value in corner.get("params", {}).items())]
    return "\n".join(lines) + "\n"


def run(corner_name, range_name, count, run_us):
    """One long run; returns the settled state and the PCE of its last window."""
    corner = corners()[corner_name]
    folder = pathlib.Path(tempfile.mkdtemp(prefix=f"start_{corner_name}_{range_name}{count}_"))
    (folder / "header.spice").write_text(header(corner))
    if not EXTRACTED.exists():
        raise RuntimeError(f"{EXTRACTED} is missing; run make extract")
    blocks = [path for path in sorted((ROOT / "cells").glob("bayrex_*.spice")) if path.stem not in ARRAY_FILES]
    (folder / "cells.spice").write_text("".join(path.read_text() + "\n" for path in [EXTRACTED, *blocks]))
    init = folder / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                     "set numdgt=10\nset ngbehavior=hsa\n")
    os.environ.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD=str(corner["vdd"]),
                      SIGNOFF_CORNER=corner_name, SPICE_USERINIT_DIR=str(init))
    import harvest

    settings = harvest.RANGES[range_name]
    vdd = corner["vdd"]
    v_start = harvest.start_voltage(settings, count)
    wide = range_name == "high"
    nodes = []
    for stage in range(1, count + 1):
        nodes += [f"xarr.out{stage}"] + [f"xarr.{node}{stage}" for node in STAGE_NODES]
    if wide:
        nodes += [f"xarr.{node}w" for node in WIDE_NODES]
    vectors = ["v(vrf)", "i(Vload)", "v(pin)", "i(Vpin)"] + [f"v({node})" for node in nodes]
    body = harvest.array_circuit(settings, count, vdd, v_start) + [
        ".control", "set num_threads=1", "set wr_singlescale", "save " + " ".join(vectors),
        f"tran {harvest.STEP_PS}p {run_us * 1e3:.1f}n 0 {harvest.STEP_PS}p",
        "wrdata state.txt " + " ".join(vectors), ".endc"]
    harvest.run_deck("state", "\n".join(body))
    record = measure.read_wrdata(folder / "state.txt", ["vrf", "iload", "vpin", "ipin"] + nodes)
    t = record["t"]
    last = t > t[-1] - harvest.WINDOW_CYCLES / harvest.F_RF
    mean = {name: float(np.mean(record[name][last])) for name in ["vrf", "iload"] + nodes}
    vrf = mean["vrf"]
    state = dict(vrf=round(vrf, 4),
                 fractions=[round(mean[f"xarr.out{stage}"] / vrf, 4) for stage in range(1, count)],
                 stages=[{node: round(mean[f"xarr.out{stage}"] - mean[f"xarr.{node}{stage}"], 4)
                          for node in STAGE_NODES} for stage in range(1, count + 1)])
    if wide:
        state["wide"] = {node: round(mean["xarr.out1"] - mean[f"xarr.{node}w"], 4) for node in WIDE_NODES}
    available = measure.available_power_w(settings["dbm"])
    pce = 100 * vrf * mean["iload"] / available
    state["pin"] = measure.parallel_rc(
        measure.input_admittance(t, record["vpin"], record["ipin"], harvest.F_RF), harvest.F_RF)
    return state, pce, folder


def job(task):
    corner_name, range_name, count, run_us = task
    state, pce, folder = run(corner_name, range_name, count, run_us)
    shutil.rmtree(folder)
    return task, state, pce


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("corner", nargs="?")
    parser.add_argument("range", nargs="?", choices=("low", "high"))
    parser.add_argument("count", nargs="?", type=int)
    parser.add_argument("--us", type=float)
    parser.add_argument("--all", action="store_true")
    parser.add_argument("--corners", help="with --all, only these corners (comma-separated)")
    parser.add_argument("--low-us", type=float, default=RUN_US["low"], help="with --all, low-range run length")
    parser.add_argument("--high-us", type=float, default=RUN_US["high"], help="with --all, high-range run length")
    parser.add_argument("-j", type=int, default=1)
    args = parser.parse_args(argv[1:])
    if args.all:
        import harvest
        chosen = args.corners.split(",") if args.corners else list(corners())
        unknown = sorted(set(chosen) - set(corners()))
        if unknown:
            parser.error(f"unknown corners: {', '.join(unknown)}")
        lengths = {"low": args.low_us, "high": args.high_us}
        tasks = [(corner, name, count, lengths[name]) for corner in chosen
                 for name, settings in harvest.RANGES.items() for count in settings["counts"]]
        saved = json.loads(STATE.read_text()) if STATE.exists() else {}
        saved["about"] = ("generated by benches/start_state.py --all: settled rectifier state, "
                          "offsets in volts below each stage's output")
        # each state is written as it comes, so a stopped run keeps those it finished
        with concurrent.futures.ProcessPoolExecutor(max_workers=args.j) as pool:
            for (corner, name, count, _), state, pce in pool.map(job, tasks):
                saved.setdefault(corner, {}).setdefault(name, {})[str(count)] = state
                # the runs still going read the file, so it is replaced whole
                partial = STATE.with_suffix(".json.part")
                partial.write_text(json.dumps(saved, indent=1, sort_keys=True) + "\n")
                partial.replace(STATE)
                resistance, capacitance = state.pop("pin")
                print(f"{corner} {name} {count}: V_RF {state['vrf']:.4f} V, last window {pce:.3f}%, "
                      f"R_in {resistance / 1e3:.3f} kohm, C_in {capacitance * 1e12:.4f} pF", flush=True)
        return 0
    if args.corner not in corners() or args.range is None or args.count is None:
        parser.error("give CORNER RANGE COUNT, or --all")
    state, pce, folder = run(args.corner, args.range, args.count, args.us or RUN_US[args.range])
    resistance, capacitance = state.pop("pin")
    print(json.dumps(state))
    print(f"last window {pce:.3f}%, R_in {resistance / 1e3:.3f} kohm, C_in {capacitance * 1e12:.4f} pF ({folder})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
