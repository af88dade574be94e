#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# stress.py  largest terminal voltage of every 1.8 V device
# ---------------------------------------------------------------------------
"""Command bench for signoff: python3 benches/stress.py

High range, 0 dBm through the high-range match. The devices are read from
$SIGNOFF_NETLIST and cells/bayrex_analog.spice below bayrex_analog, so a
redesigned or drawn block is covered as it stands.
"""

import collections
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

TOP = "bayrex_analog"
TOP_FILE = ROOT / "cells" / "bayrex_analog.spice"
INSTANCE = "xana"
F_RF = 900e6

# ---------------------------------------------------------------- cases
Case = collections.namedtuple("Case", "name count load enable")
CASES = [
    Case("load1", 1, 5.1e3, True),
    Case("load2", 2, 5.1e3, True),
    Case("load3", 3, 5.1e3, True),
    Case("open1", 1, None, True),
    Case("open2", 2, None, True),
    Case("open3", 3, None, True),
    Case("idle3", 3, None, False),
]

C_STORE = 1e-9
# The precharge run uses a small storage capacitor, so that V_RF nears its
# settled value within it, and hands every node's state to the measured run.
# V_RF itself starts from its value extrapolated over three 50 ns windows.
C_PRECHARGE = 20e-12
V_LOADED = 1.0
V_UNLOADED = 1.5
PRECHARGE_NS = 200
WINDOW_NS = 50
MEASURE_NS = 700
SKIP_NS = 100
STEP_PS = 40


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- ports
def port_connection(port, case):
    """Net or source level (V, as a SPICE expression) of one port of bayrex_analog."""
    number = re.search(r"\d+$", port)
    stage = int(number.group()) if number else 0
    on, off = "{vdd}", "0"
    if port in ("rf", "vrf", "vdd", "vref", "cmplo", "cmphi"):
        return ("net", port)
    if port == "vss":
        return ("net", "0")
    rules = {
        "range": on,
        "ena": on if case.enable else off,
        "disli": off,
        "dishi": off,
        "sel": on if stage == case.count else off,
        "selb": off if stage == case.count else on,
        "park": on if stage > case.count else off,
        "parkb": off if stage > case.count else on,
        "parkw": off if stage <= case.count else on,
        "parkwb": on if stage <= case.count else off,
    }
    kind = re.sub(r"\d+$", "", port)
    if kind not in rules:
        raise BenchError(f"port {port} of {TOP} has no level in this bench")
    return ("level", rules[kind])


def port_net(port, case):
    kind, value = port_connection(port, case)
    return value if kind == "net" else port


def circuit(ports, case, c_store, conditions):
    lines = [
        ".param rf_dbm = 0",
        f".include {ROOT / 'benches' / 'rf_high.inc'}",
        "Vdd vdd 0 {vdd}",
        "Vref vref 0 {vref}",
    ]
    sources = [f"V{port} {port} 0 {value}" for port in ports
               for kind, value in [port_connection(port, case)] if kind == "level"]
    lines.append(f"{INSTANCE} " + " ".join(port_net(port, case) for port in ports) + f" {TOP}")
    lines += sources
    lines.append(f"Cstore vrf 0 {c_store}")
    if case.load:
        lines.append(f"Rload vrf 0 {case.load}")
    lines.append(".ic " + " ".join(f"v({net})={volts:.6f}" for net, volts in sorted(conditions.items())))
    return lines


def driven_nets(ports, case):
    return {port for port in ports if port_connection(port, case)[0] == "level"} | {"0", "rf", "vdd", "vref"}


# ---------------------------------------------------------------- simulation
def environment():
    try:
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run through signoff") from None


def run_deck(folder, header, netlist, name, lines, nets, stop_ns):
    deck = folder / f"{name}.sp"
    saves = " ".join(f"v({net})" for net in sorted(nets))
    body = [f"stress {name}", f".include {header}", f".include {netlist}", f".include {TOP_FILE}", *lines,
            ".control", "set num_threads=1", "set filetype=binary", f"save {saves}",
            f"tran {STEP_PS}p {stop_ns}n 0 {STEP_PS}p", f"write {name}.raw", "rusage time", ".endc", ".end"]
    deck.write_text("\n".join(body) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    failed = re.search(r"^\s*(Error|error)\b|aborted|Timestep too small|simulation interrupted", text, re.MULTILINE)
    if result.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {deck.name}; see {log.name}")
    # every saved node at a 40 ps step makes a file of about 25 MB per microsecond
    raw = folder / f"{name}.raw"
    record = measure.read_raw(raw)
    raw.unlink()
    return record


def window_mean(record, name, start, stop):
    t = record["t"]
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"no points of {name} between {start:.3g} and {stop:.3g} s")
    return float(np.trapezoid(record[name][inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def final_state(record, nets):
    """Node voltages at the end of a run, with V_RF at its extrapolated settled value."""
    state = {net: float(record[net][-1]) for net in nets}
    stop, width = record["t"][-1], WINDOW_NS * 1e-9
    windows = [window_mean(record, "vrf", stop - (3 - k) * width, stop - (2 - k) * width) for k in range(3)]
    try:
        state["vrf"] = measure.settled(windows).value
    except measure.NotSettled as reason:
        # only the starting point depends on it; the growth figure shows the rest
        print(f"precharge: V_RF not settled ({reason}), started from its last window")
        state["vrf"] = windows[-1]
    return state


# ---------------------------------------------------------------- cases
def stress_case(case, ports, devices, environment_values):
    folder, header, netlist = environment_values
    nets = {net for device in devices for net in device.nodes.values()} | {"vrf"}
    free = sorted(nets - driven_nets(ports, case))

    start = {"vrf": V_LOADED if case.load else V_UNLOADED}
    record = run_deck(folder, header, netlist, f"{case.name}_pre", circuit(ports, case, C_PRECHARGE, start),
                      free, PRECHARGE_NS)
    state = final_state(record, free)

    record = run_deck(folder, header, netlist, case.name, circuit(ports, case, C_STORE, state),
                      nets - {"0"}, MEASURE_NS)
    skip, middle, stop = SKIP_NS * 1e-9, 0.5 * (SKIP_NS + MEASURE_NS) * 1e-9, record["t"][-1]
    early = measure.terminal_stress(record, devices, skip, middle)
    late = measure.terminal_stress(record, devices, middle, stop)
    vrf = float(np.mean(record["vrf"][record["t"] >= stop - 100e-9]))
    return max(early[0], late[0]), late[0][0] - early[0][0], state["vrf"], vrf, late


def main():
    try:
        environment_values = environment()
        text = pathlib.Path(environment_values[2]).read_text() + "\n" + TOP_FILE.read_text()
        subcircuits = measure.read_subcircuits(text)
        if TOP not in subcircuits:
            raise BenchError(f"{TOP} is not in {TOP_FILE}")
        ports = subcircuits[TOP][0]
        nets = [port_net(port, CASES[0]) for port in ports]
        devices, others = measure.rated_devices(text, TOP, INSTANCE, nets)
        skipped = ", ".join(f"{count} {model}" for model, count in sorted(others.items())) or "none"
        print(f"devices checked: {len(devices)}; other kit devices, not rated 1.8 V: {skipped}")

        overall, growth = None, None
        for case in CASES:
            worst, rise, v_start, v_end, late = stress_case(case, ports, devices, environment_values)
            print(f"vstress_{case.name}_v = {worst[0]:.4f}")
            print(f"growth_{case.name}_mv = {1e3 * rise:.2f}")
            print(f"vrf_{case.name}_v = {v_end:.4f}")
            print(f"vrf_{case.name}_start_v = {v_start:.4f}")
            print(f"case {case.name}: {worst[1]} {worst[2]} at {worst[0]:.4f} V; next devices in the last half:")
            shown = {worst[1]}
            for volts, device, pair in late:
                if device not in shown and len(shown) < 4:
                    shown.add(device)
                    print(f"    {device} {pair} at {volts:.4f} V")
            if overall is None or worst[0] > overall[0][0]:
                overall = (worst, case.name)
            growth = rise if growth is None else max(growth, rise)

        (volts, device, pair), name = overall
        print(f"worst: case {name}, {device}, terminals {pair}, {volts:.4f} V")
        print(f"vstress_v = {volts:.4f}")
        # a falling peak counts as no growth, so that a bound on it reads plainly
        print(f"stress_growth_mv = {1e3 * max(growth, 0.0):.2f}")
    except (BenchError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
