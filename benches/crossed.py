#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossed.py  short benches at crossed corners, outside CI
# ---------------------------------------------------------------------------
"""python3 benches/crossed.py [--benches comp,leak] [--crossings tt_1v62,sf] [--jobs 3]
                           [--skip leak,sense=REASON] [--out doc/crossed.rst]

A crossing whose process and passive corners match a corner of the
configuration runs through signoff sim with --at. The others get a header
written here from the PDK's combined models, in the form that signoff sim
uses, and run as plain ngspice decks with the bench's post script. Their
figures are held to the rows' bounds here, because signoff sim does not
see them.
"""

import argparse
import collections
import concurrent.futures
import math
import os
import pathlib
import re
import shlex
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/bayrex.toml"
BUILD = ROOT / "build" / "crossed"

# ---------------------------------------------------------------- crossings
Crossing = collections.namedtuple("Crossing", "name process vdd temp rescap benches")
CROSSINGS = [
    Crossing("ss_1v62_70c", "ss", 1.62, 70, "high", None),
    Crossing("ff_1v62_70c", "ff", 1.62, 70, "low",  None),
    Crossing("ff_1v98_0c",  "ff", 1.98,  0, "low",  None),
    Crossing("tt_1v62",     "tt", 1.62, 27, "typ",  None),
    Crossing("tt_1v98",     "tt", 1.98, 27, "typ",  None),
    Crossing("ss_rc_low",   "ss", 1.62,  0, "low",  None),
    Crossing("ff_rc_high",  "ff", 1.98, 70, "high", None),
    # skewed corners bear on the comparators and the bias only
    Crossing("sf",          "sf", 1.80, 27, "typ",  ("comp", "bias_start")),
    Crossing("fs",          "fs", 1.80, 27, "typ",  ("comp", "bias_start")),
]
BENCHES = ["comp", "bias_start", "divider", "limit", "vmax_track", "leak", "sense"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})((?:\s+(?:at|from|to)\s*=\s*{NUMBER})*)\s*$")
FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal)\b|^error:|simulation\(s\) aborted|Timestep too small|"
                     r"no such command|Undefined parameter|Unable to open|failed!|Too (few|many) parameters", re.M)


# ---------------------------------------------------------------- configuration
def configuration():
    main = tomllib.loads((ROOT / CONFIG).read_text())
    limits = tomllib.loads((ROOT / main["include"]).read_text())
    corners = limits["corner"]
    benches = {entry["name"]: entry for entry in main["bench"]}
    rows = collections.defaultdict(list)
    for row in limits.get("spec", []) + main.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        rows[bench].append(dict(row, figure=figure))
    # corner parameters other than the supply are the same at every corner
    params = corners[0].get("params", {})
    return corners, benches, rows, main["library"]["cells"], main.get("spice", {}).get("init", []), params


def matching_corner(crossing, corners):
    for corner in corners:
        if (corner["process"] == crossing.process and corner.get("res", "typ") == crossing.rescap
                and corner.get("cap", "typ") == crossing.rescap):
            return corner
    return None


# ---------------------------------------------------------------- own header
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


def own_run(crossing, bench, entry, cells, init, params, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in cells))
    deck = (ROOT / entry["deck"]).read_text().replace("$ROOT", str(ROOT)).split("\n")
    body = deck[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    values = [f".param vdd={crossing.vdd}", *(f".param {name}={value}" for name, value in params.items())]
    header = model_lines(crossing.process, crossing.rescap) + [".option seed=1", f".temp {crossing.temp}", *values]
    # the last .param wins, as in signoff's own decks
    text = [f"* {bench} at {crossing.name}", *header, ".include cells.spice", *body, *values, ".end"]
    (folder / "run.sp").write_text("\n".join(text) + "\n")

    setup = folder / "init"
    setup.mkdir(exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )", *init]
    (setup / ".spiceinit").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(setup), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER=crossing.name, SIGNOFF_PROCESS=crossing.process,
                       SIGNOFF_VDD=str(crossing.vdd), SIGNOFF_TEMP=str(crossing.temp), OPENBLAS_NUM_THREADS="1",
                       **{f"SIGNOFF_{name.upper()}": str(value) for name, value in params.items()})

    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    text = (folder / "run.log").read_text()
    if done.returncode != 0 or FAILURE.search(text):
        found = FAILURE.search(text)
        return f"ngspice failed ({found.group(0).strip() if found else f'exit {done.returncode}'})"
    if "post" in entry:
        with open(folder / "post.log", "w") as log:
            done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", entry["post"]], cwd=ROOT, stdout=log,
                                  stderr=subprocess.STDOUT, env=environment)
        if done.returncode != 0:
            return f"post script failed; see {(folder / 'post.log').relative_to(ROOT)}"
    return ""


# ---------------------------------------------------------------- signoff run
def uses_supply(entry):
    return "deck" not in entry or re.search(r"\{[^}]*\bvdd\b", (ROOT / entry["deck"]).read_text()) is not None


def signoff_run(crossing, corner, bench, entry, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner["name"], "-j", "1", "--out", str(folder)]
    # signoff sim refuses a supply that the deck never reads (the limiter runs from V_RF)
    if crossing.vdd != corner["vdd"] and uses_supply(entry):
        command += ["--at", f"vdd={crossing.vdd}"]
    if crossing.temp != corner["temp"]:
        command += ["--at", f"temp={crossing.temp}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(shlex.join(command) + "\n" + done.stdout + done.stderr)
    verdicts = [line[4:] for line in done.stdout.splitlines() if line.startswith("row ")]
    summaries = [line.split(": ", 1)[-1] for line in done.stdout.splitlines() if line.startswith(f"{bench} ")]
    # a run that printed figures reads 'name=value, ...'; anything else is its fault
    faults = [summary for summary in summaries if not re.match(r"\w+=\S", summary)]
    if faults or not summaries:
        return f"signoff sim: {(faults or (done.stdout + done.stderr).splitlines()[-1:] or ['no output'])[0][:200]}", verdicts
    return "", verdicts


def figures_of(folder):
    found = {}
    for log in sorted(folder.rglob("run.log")) + sorted(folder.rglob("post.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = VALUE.match(line)
            if match:
                found.setdefault(match[1].lower(), []).append(float(match[2]))
    return found


def missed(verdict):
    if verdict == "no VDD in this bench":
        return False
    return not re.search(r"\bmet\b", verdict) or re.search(r"\bnot met\b|\bmiss|\bfail", verdict, re.I)


def shown(values):
    low, high = min(values), max(values)
    return f"{low:.5g}" if f"{low:.5g}" == f"{high:.5g}" else f"{low:.5g} to {high:.5g}"


# ---------------------------------------------------------------- own verdicts
def judge(rows, figures):
    """Verdicts for a crossing that signoff sim cannot run, from the rows' own bounds."""
    verdicts = []
    for row in rows:
        if row.get("stretch") or "corners" in row or row["figure"] not in figures:
            continue
        values = figures[row["figure"]]
        unit = f" {row['unit']}" if "unit" in row else ""
        bounds = []
        if "min" in row:
            bounds.append(f"at least {row['min']:g}")
        if "max" in row:
            bounds.append(f"at most {row['max']:g}")
        met = all(row.get("min", -math.inf) <= value <= row.get("max", math.inf) for value in values)
        verdicts.append(f"{row['name']}, {'met' if met else 'NOT met'} here: {shown(values)}{unit} ({', '.join(bounds)})")
    return verdicts


# ---------------------------------------------------------------- one run
def run_one(crossing, corner, bench, entries, rows, cells, init, params, own):
    folder = BUILD / f"{bench}.{crossing.name}{'.own' * own}"
    # no figure of an earlier run may stand in for this one
    shutil.rmtree(folder, ignore_errors=True)
    if corner:
        failure, verdicts = signoff_run(crossing, corner, bench, entries[bench], folder)
    else:
        try:
            failure = own_run(crossing, bench, entries[bench], cells, init, params, folder)
        except (OSError, RuntimeError) as error:
            failure = str(error)
        verdicts = []
    figures = figures_of(folder) if folder.exists() else {}
    names = [row["figure"] for row in rows.get(bench, [])]
    wanted = names + [name for name in figures if "gap" in name]
    picked = {name: figures[name] for name in dict.fromkeys(wanted) if name in figures}
    if not failure and (absent := [name for name in dict.fromkeys(names) if name not in figures]):
        failure = f"no figure {', '.join(absent)}"
    if not failure and not corner:
        verdicts = judge(rows.get(bench, []), figures)
    if not uses_supply(entries[bench]):
        verdicts = ["no VDD in this bench"] + verdicts
    return bench, crossing.name, picked, failure, verdicts


# ---------------------------------------------------------------- table
def write_table(path, command, results, crossings, skipped):
    lines = [
        "Crossed corners",
        "===============",
        "",
        "The short benches were run once at crossings of process, supply, temperature and",
        "passive corner that the specification's ranges allow, outside CI. A crossing whose",
        "process and passive corner match a corner of the sign-off configuration ran through",
        "``signoff sim`` with ``--at``, and the others ran with a model header written from",
        "the PDK's combined models and were held to the rows' bounds by the runner itself.",
        "A bench with no VDD, such as the limiter's, repeats a sign-off corner at a crossing",
        "that differs from it only in supply. Every figure is from the schematic. This file",
        "is generated, and was written by",
        "",
        f"    {command}",
        "",
        "1. Crossings",
        "------------",
        "",
        "The crossings below were run.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process",
        "     - VDD (V)",
        "     - Temperature (C)",
        "     - Resistors and capacitors",
        "     - Run by",
        "     - Benches",
    ]
    for crossing, how, benches in crossings:
        lines += [f"   * - {crossing.name}", f"     - {crossing.process}", f"     - {crossing.vdd:g}",
                  f"     - {crossing.temp:g}", f"     - {crossing.rescap}", f"     - {how}",
                  f"     - {', '.join(benches)}"]
    if skipped:
        lines += [
            "",
            "2. Benches not run",
            "------------------",
            "",
            "The benches below were not run at any crossing, so their rows are not shown",
            "beyond the sign-off corners.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Bench",
            "     - Reason",
        ]
        for bench, reason in skipped.items():
            lines += [f"   * - {bench}", f"     - {reason}"]
    number = 3 if skipped else 2
    misses = [(bench, crossing, verdict) for bench, crossing, _, failure, verdicts in results
              for verdict in verdicts if missed(verdict)]
    failed = [(bench, crossing, failure) for bench, crossing, _, failure, _ in results if failure]
    lines += [
        "",
        f"{number}. Results",
        "----------",
        "",
        "Each bench's row figures are given below with their verdicts. A run that failed is",
        f"listed with its cause. Of {len(results)} runs, {len(failed)} failed and {len(misses)} "
        f"row{'s' * (len(misses) != 1)} {'were' if len(misses) != 1 else 'was'} not met.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Crossing",
        "     - Figures",
        "     - Verdicts or failure",
    ]
    for bench, crossing, figures, failure, verdicts in results:
        listed = ", ".join(f"{name} {shown(values)}" for name, values in figures.items()) or "none"
        remark = f"failed: {failure}" if failure else "; ".join(verdicts) or "no row at this bench"
        lines += [f"   * - {bench}", f"     - {crossing}", f"     - {listed}", f"     - {remark}"]
    path.write_text("\n".join(lines) + "\n")
    return failed, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/crossed.py")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--crossings", default=",".join(crossing.name for crossing in CROSSINGS))
    parser.add_argument("--out", default="doc/crossed.rst")
    parser.add_argument("--own-header", action="store_true", help="write the header here for every crossing")
    parser.add_argument("--jobs", type=int, default=1, help="runs at a time, each one ngspice process")
    parser.add_argument("--skip", action="append", default=[], metavar="BENCH[,BENCH]=REASON",
                        help="benches left out, with the reason the table gives")
    arguments = parser.parse_args(argv)
    command = shlex.join(["python3", "benches/crossed.py", *(argv if argv is not None else sys.argv[1:])])

    corners, entries, rows, cells, init, params = configuration()
    known = {crossing.name: crossing for crossing in CROSSINGS}
    chosen = [known.get(name) for name in arguments.crossings.split(",")]
    if None in chosen or not chosen:
        print(f"crossings are: {', '.join(known)}", file=sys.stderr)
        return 2
    benches = [name for name in arguments.benches.split(",") if name]
    skipped = {}
    for item in arguments.skip:
        names, equals, reason = item.partition("=")
        if not equals or not reason.strip():
            print(f"--skip needs BENCH=REASON: {item}", file=sys.stderr)
            return 2
        skipped.update({name: reason.strip() for name in names.split(",")})
    if overlap := [name for name in benches if name in skipped]:
        print(f"both run and skipped: {', '.join(overlap)}", file=sys.stderr)
        return 2
    if unknown := [name for name in benches + list(skipped) if name not in entries or "deck" not in entries[name]]:
        print(f"not a deck bench of {CONFIG}: {', '.join(unknown)}", file=sys.stderr)
        return 2
    skipped.update({name: "not asked for on this command" for name in BENCHES
                    if name not in benches and name not in skipped})

    plan, jobs = [], []
    for crossing in chosen:
        corner = None if arguments.own_header else matching_corner(crossing, corners)
        here = [bench for bench in benches if not crossing.benches or bench in crossing.benches]
        plan.append((crossing, f"signoff sim, {corner['name']}" if corner else "own header", here))
        jobs += [(crossing, corner, bench) for bench in here]

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = [pool.submit(run_one, crossing, corner, bench, entries, rows, cells, init, params,
                               arguments.own_header) for crossing, corner, bench in jobs]
        results = []
        for future in futures:
            result = future.result()
            results.append(result)
            bench, crossing, figures, failure, verdicts = result
            remark = failure or "; ".join(verdict for verdict in verdicts if missed(verdict)) or "ran"
            print(f"{bench} at {crossing}: {remark}", flush=True)

    failed, misses = write_table(ROOT / arguments.out, command, results, plan, skipped)
    print(f"{len(results)} runs, {len(failed)} failed, {len(misses)} rows not met; table in {arguments.out}")
    return 1 if failed or misses else 0


if __name__ == "__main__":
    sys.exit(main())
