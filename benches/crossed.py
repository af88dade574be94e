#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossed.py  short benches at crossed corners, outside CI
# ---------------------------------------------------------------------------
"""python3 benches/crossed.py [--benches comp,leak] [--crossings tt_1v62,sf] [--out doc/crossed.rst]

A crossing whose process and passive corners match a corner of the
configuration runs through signoff sim with --at. The others get a header
written here from the PDK's combined models, in the form that signoff sim
uses, and run as plain ngspice decks with the bench's post script.
"""

import argparse
import collections
import os
import pathlib
import re
import shlex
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

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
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
        if figure not in rows[bench]:
            rows[bench].append(figure)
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
def signoff_run(crossing, corner, bench, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner["name"], "--out", str(folder)]
    if crossing.vdd != corner["vdd"]:
        command += ["--at", f"vdd={crossing.vdd}"]
    if crossing.temp != corner["temp"]:
        command += ["--at", f"temp={crossing.temp}"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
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
                found[match[1].lower()] = float(match[2])
    return found


# ---------------------------------------------------------------- table
def write_table(path, command, results, crossings):
    lines = [
        "Crossed corners",
        "===============",
        "",
        "The short benches were run once at crossings of process, supply, temperature and",
        "passive corner that the specification's ranges allow, outside CI. A crossing whose",
        "process and passive corner match a corner of the sign-off configuration ran through",
        "``signoff sim`` with ``--at``, and the others ran with a model header written from",
        "the PDK's combined models. Every figure is from the schematic. This file was written by",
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
    ]
    for crossing, how in crossings:
        lines += [f"   * - {crossing.name}", f"     - {crossing.process}", f"     - {crossing.vdd:g}",
                  f"     - {crossing.temp:g}", f"     - {crossing.rescap}", f"     - {how}"]
    lines += [
        "",
        "2. Results",
        "----------",
        "",
        "Each bench's row figures are given below, with the verdicts that ``signoff sim`` printed",
        "where it ran the crossing. A run that failed is listed with its cause.",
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
        shown = ", ".join(f"{name} {value:.5g}" for name, value in figures.items()) or "none"
        remark = f"failed: {failure}" if failure else "; ".join(verdicts) or "no row at this bench"
        lines += [f"   * - {bench}", f"     - {crossing}", f"     - {shown}", f"     - {remark}"]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/crossed.py")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--crossings", default=",".join(crossing.name for crossing in CROSSINGS))
    parser.add_argument("--out", default="doc/crossed.rst")
    parser.add_argument("--own-header", action="store_true", help="write the header here for every crossing")
    arguments = parser.parse_args(argv)
    command = shlex.join(["python3", "benches/crossed.py", *(argv if argv is not None else sys.argv[1:])])

    corners, entries, rows, cells, init, params = configuration()
    known = {crossing.name: crossing for crossing in CROSSINGS}
    chosen = [known.get(name) for name in arguments.crossings.split(",")]
    if None in chosen or not chosen:
        print(f"crossings are: {', '.join(known)}", file=sys.stderr)
        return 2
    benches = arguments.benches.split(",")
    if unknown := [name for name in benches if name not in entries or "deck" not in entries[name]]:
        print(f"not a deck bench of {CONFIG}: {', '.join(unknown)}", file=sys.stderr)
        return 2

    results, plan, failures = [], [], 0
    for crossing in chosen:
        corner = None if arguments.own_header else matching_corner(crossing, corners)
        plan.append((crossing, f"signoff sim, {corner['name']}" if corner else "own header"))
        for bench in benches:
            if crossing.benches and bench not in crossing.benches:
                continue
            folder = BUILD / f"{bench}.{crossing.name}{'.own' * arguments.own_header}"
            print(f"{bench} at {crossing.name} ...", flush=True)
            if corner:
                failure, verdicts = signoff_run(crossing, corner, bench, folder)
            else:
                try:
                    failure, verdicts = own_run(crossing, bench, entries[bench], cells, init, params, folder), []
                except (OSError, RuntimeError) as error:
                    failure, verdicts = str(error), []
            figures = figures_of(folder)
            wanted = rows.get(bench, []) + [name for name in figures if "gap" in name]
            shown = {name: figures[name] for name in dict.fromkeys(wanted) if name in figures}
            if not failure and len(shown) < len(rows.get(bench, [])):
                failure = f"no figure {', '.join(name for name in rows[bench] if name not in figures)}"
            failures += bool(failure)
            results.append((bench, crossing.name, shown, failure, verdicts))
            print(f"    {failure or 'ran'}: {shown}", flush=True)

    write_table(ROOT / arguments.out, command, results, plan)
    print(f"{len(results)} runs, {failures} failed; table in {arguments.out}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
