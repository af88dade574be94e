# ---------------------------------------------------------------------------
# measure.py  waveform, settling and stress measurements
# ---------------------------------------------------------------------------
"""Figures from ngspice waveforms.

Records come from ``wrdata`` with ``set wr_singlescale`` (one time column,
then one column per vector) or without it (a time column before every
vector). A header line from ``set wr_vecnames`` is accepted.
"""

import argparse
import collections
import math
import pathlib
import re
import sys

import numpy as np


class MeasureError(ValueError):
    """A waveform or argument that cannot give a figure."""


# ---------------------------------------------------------------- reading
def read_wrdata(path, names=None, singlescale=True):
    """Return a dict of arrays: 't' and one entry per vector."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    rows = []
    header = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if header is None and not rows:
                header = fields
                continue
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
        if len(rows[-1]) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(rows[-1])} columns, expected {len(rows[0])}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")

    if singlescale:
        time = data[:, 0]
        values = [data[:, column] for column in range(1, data.shape[1])]
    else:
        if data.shape[1] % 2:
            raise MeasureError(f"{path}: odd column count {data.shape[1]} for time/value pairs")
        time = data[:, 0]
        values = []
        for column in range(0, data.shape[1], 2):
            if not np.array_equal(data[:, column], time):
                raise MeasureError(f"{path}: time columns differ")
            values.append(data[:, column + 1])
    if len(values) == 0:
        raise MeasureError(f"{path}: no vector columns")
    # ngspice repeats a time point at breakpoints, so only a step back is an error
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time goes backwards")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: time does not advance")

    if names is None:
        if header is not None:
            names = header[len(header) - len(values):]
        else:
            names = [f"v{index}" for index in range(len(values))]
    if len(names) != len(values):
        raise MeasureError(f"{path}: {len(values)} vectors, {len(names)} names given")
    record = {"t": time}
    record.update(dict(zip(names, values)))
    return record


# ---------------------------------------------------------------- power
def available_power_w(dbm):
    return 1e-3 * 10 ** (dbm / 10)


def _window(t, f_rf, cycles):
    if f_rf <= 0:
        raise MeasureError("RF frequency must be positive")
    if cycles < 1:
        raise MeasureError("window must hold at least one RF cycle")
    span = cycles / f_rf
    start = t[-1] - span
    if start < t[0] - 1e-6 / f_rf:
        raise MeasureError(
            f"record holds {(t[-1] - t[0]) * f_rf:.1f} RF cycles, {cycles} needed")
    inside = t >= start
    steps = np.diff(t[inside])
    if steps.size == 0 or steps.max() > 1 / (10 * f_rf):
        raise MeasureError("time step exceeds a tenth of an RF period in the window")
    return max(start, t[0]), span


def _mean(t, y, start, stop, points):
    grid = np.linspace(start, stop, points)
    return float(np.mean(np.interp(grid, t, y)))


def _trapezoid_mean(t, y, start, stop):
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    values = np.interp(grid, t, y)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def pce(t, vrf, iload, c_store, p_avail, f_rf, cycles=200):
    """Output power over available power over the last `cycles` RF periods."""
    t = np.asarray(t, float)
    vrf = np.asarray(vrf, float)
    iload = np.asarray(iload, float)
    if p_avail <= 0:
        raise MeasureError("available power must be positive")
    if c_store < 0:
        raise MeasureError("storage capacitance must not be negative")
    start, span = _window(t, f_rf, cycles)
    stop = t[-1]
    period = 1 / f_rf

    load_power = _trapezoid_mean(t, vrf * iload, start, stop)
    v_start = _mean(t, vrf, start, start + period, 200)
    v_end = _mean(t, vrf, stop - period, stop, 200)
    stored_power = 0.5 * c_store * (v_end ** 2 - v_start ** 2) / span
    return (load_power + stored_power) / p_avail


def mean_power(t, v, i, f_rf, cycles=200):
    """Mean of v times i over the last `cycles` RF periods (W)."""
    t = np.asarray(t, float)
    start, _ = _window(t, f_rf, cycles)
    return _trapezoid_mean(t, np.asarray(v, float) * np.asarray(i, float), start, t[-1])


def input_admittance(t, v, i, f_rf, cycles=200):
    """Fundamental admittance I1/V1 of a port over the last `cycles` periods."""
    t = np.asarray(t, float)
    start, span = _window(t, f_rf, cycles)
    grid = np.linspace(start, t[-1], 40 * cycles + 1)[:-1]
    rotation = np.exp(-2j * math.pi * f_rf * grid)
    v1 = 2 * np.mean(np.interp(grid, t, v) * rotation)
    i1 = 2 * np.mean(np.interp(grid, t, i) * rotation)
    if abs(v1) == 0:
        raise MeasureError("no voltage at the RF frequency")
    return i1 / v1


def parallel_rc(admittance, f_rf):
    """Parallel resistance (ohm) and capacitance (F) of an admittance."""
    conductance = admittance.real
    resistance = math.inf if conductance == 0 else 1 / conductance
    return resistance, admittance.imag / (2 * math.pi * f_rf)


# ---------------------------------------------------------------- crossings
def crossing_time(t, v, level, direction, t_from=None):
    """First time after t_from that v crosses level in the given direction."""
    if direction not in ("rising", "falling"):
        raise MeasureError(f"direction must be 'rising' or 'falling', not {direction!r}")
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    begin = 0 if t_from is None else int(np.searchsorted(t, t_from, side="left"))
    before = v[begin:-1] - level
    after = v[begin + 1:] - level
    if direction == "rising":
        hits = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        hits = np.nonzero((before > 0) & (after <= 0))[0]
    if hits.size == 0:
        raise MeasureError(f"no {direction} crossing of {level:g}")
    index = begin + hits[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


def charge_time(t, v, v_start, v_stop, t_from=None):
    """Time from the first crossing of v_start to the next crossing of v_stop."""
    if v_start == v_stop:
        raise MeasureError("start and stop levels are equal")
    direction = "rising" if v_stop > v_start else "falling"
    first = crossing_time(t, v, v_start, direction, t_from)
    return crossing_time(t, v, v_stop, direction, first) - first


def fastest(times):
    """Index of the shortest time; a tie goes to the earlier entry."""
    if len(times) == 0:
        raise MeasureError("no times to compare")
    best = 0
    for index, value in enumerate(times):
        if value < times[best]:
            best = index
    return best


def worst(values, larger_is_worse=True):
    """Index of the worst value; a tie goes to the earlier entry."""
    if len(values) == 0:
        raise MeasureError("no values to compare")
    pick = 0
    for index, value in enumerate(values):
        if (value > values[pick]) if larger_is_worse else (value < values[pick]):
            pick = index
    return pick


# ---------------------------------------------------------------- settling
class NotSettled(MeasureError):
    """Windows that show no geometric approach to a settled value."""


Settled = collections.namedtuple("Settled", "value last gap")

# largest ratio of successive window steps that is extrapolated
SLOWEST_DECAY = 0.8


def settled(windows, tolerance=1e-6):
    """Settled value, last window and gap |last - settled| from three equal successive window means.

    The windows are taken as a geometric decay, I_k = I_inf + A r^k with
    0 < r < 1, which holds for one dominant time constant.
    """
    try:
        first, second, third = (float(value) for value in windows)
    except (TypeError, ValueError):
        raise MeasureError(f"three window values needed, got {windows!r}") from None
    if not all(map(math.isfinite, (first, second, third))):
        raise MeasureError(f"window values must be finite, got {first!r}, {second!r}, {third!r}")
    if tolerance < 0:
        raise MeasureError("tolerance must not be negative")

    step_one, step_two = second - first, third - second
    resolution = tolerance * max(abs(first), abs(second), abs(third))
    if max(abs(step_one), abs(step_two)) <= resolution:
        return Settled(third, third, max(abs(step_one), abs(step_two)))

    curvature = step_two - step_one
    if abs(curvature) <= resolution:
        raise NotSettled(f"the windows drift by equal steps ({step_one:.4g}, {step_two:.4g}), with no decay")
    if step_one * step_two < 0:
        raise NotSettled(f"the windows turn back ({first:.6g}, {second:.6g}, {third:.6g})")
    if abs(step_two) >= abs(step_one):
        raise NotSettled(f"the windows move further apart ({first:.6g}, {second:.6g}, {third:.6g})")
    # A decay ratio near 1 puts the settled value far beyond the windows, where
    # one time constant no longer describes the run.
    if abs(step_two) > SLOWEST_DECAY * abs(step_one):
        raise NotSettled(f"the windows decay too slowly to extrapolate ({first:.6g}, {second:.6g}, {third:.6g})")

    # same as (I1 I3 - I2^2) / (I1 + I3 - 2 I2), without the cancellation
    value = third - step_two ** 2 / curvature
    return Settled(value, third, abs(third - value))


def read_windows(path):
    """Three window values from a file: bare numbers or 'name = number', one a line."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    values = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        word = line.split("=", 1)[1] if "=" in line else line
        try:
            values.append(float(word))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(values) != 3:
        raise MeasureError(f"{path}: {len(values)} window values, expected 3")
    return values


# ---------------------------------------------------------------- raw files
def read_raw(path):
    """Return a dict of arrays from an ngspice binary raw file: 't' and one entry per vector.

    Node voltages are keyed by the bare node name in lower case (v(xana.x) -> xana.x).
    """
    try:
        content = pathlib.Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: no 'Binary:' section; write the file with filetype=binary")
    lines = content[:marker].decode("ascii", "replace").splitlines()

    fields, names, listing = {}, [], False
    for line in lines:
        if listing and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise MeasureError(f"{path}: garbled variable line '{line.strip()[:60]}'")
            names.append(parts[1].lower())
            continue
        listing = line.startswith("Variables:")
        if ":" in line and not listing:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if "complex" in fields.get("Flags", "") or "real" not in fields.get("Flags", ""):
        raise MeasureError(f"{path}: only real data is read, flags '{fields.get('Flags', '')}'")
    if len(names) != count or count < 2:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")
    if names[0] != "time":
        raise MeasureError(f"{path}: first variable is '{names[0]}', not time")

    body = content[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} data bytes, expected {8 * count * points} (truncated?)")
    data = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if points < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards")

    record = {"t": data[:, 0].copy()}
    for column, name in enumerate(names[1:], start=1):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        record[name] = data[:, column].copy()
    return record


# ---------------------------------------------------------------- device stress
# 1.8 V devices by kit model, with their terminals in port order
RATED_MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?")
RATED_MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]")
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+")
TERMINALS = {"mos": ("d", "g", "s", "b"), "mim": ("c0", "c1")}
IDEAL_ELEMENTS = "crl"

Device = collections.namedtuple("Device", "name kind model nodes")


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $", 1)[0].split("\t$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _tokens(line):
    # one token per assignment, so w = {a * 2} and w={a*2} read alike
    line = re.sub(r"\s*=\s*", "=", line.lower())
    return re.findall(r"[^\s{]*\{[^}]*\}\S*|\S+", line)


def read_subcircuits(text):
    """{name: (ports, [instance token lists])} of every .subckt in a netlist."""
    found, current = {}, None
    for line in _logical_lines(text):
        words = _tokens(line)
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f".subckt {words[1]} opens inside {current}")
            if len(words) < 2:
                raise MeasureError("a .subckt line without a name")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = words[1]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            found[current][1].append(words)
    if current is not None:
        raise MeasureError(f".subckt {current} is not closed")
    return found


def rated_devices(text, top, instance, nets):
    """Every 1.8 V MOS and MIM capacitor below subcircuit top, with flat ngspice net names.

    nets gives the net of each of top's ports; instance is top's instance name.
    Returns the devices and a count of the other kit devices, which are not checked.
    """
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise MeasureError(f"no subcircuit {top} in the netlist")
    devices, others = [], collections.Counter()

    def walk(name, path, outside, depth):
        if depth > 20:
            raise MeasureError(f"subcircuit nesting deeper than 20 at {path}")
        ports, instances = subcircuits[name]
        if len(outside) != len(ports):
            raise MeasureError(f"{path}: {len(outside)} nets for the {len(ports)} ports of {name}")
        local = dict(zip(ports, outside))

        def net(node):
            if node in ("0", "gnd"):
                return "0"
            return local.get(node, f"{path}.{node}")

        for words in instances:
            element = words[0]
            plain = [word for word in words[1:] if "=" not in word]
            if element[0] == "x":
                if len(plain) < 2:
                    raise MeasureError(f"{path}.{element}: instance without nodes or model")
                model, nodes = plain[-1], plain[:-1]
                if model in subcircuits:
                    walk(model, f"{path}.{element}", [net(node) for node in nodes], depth + 1)
                elif RATED_MOS.fullmatch(model) or RATED_MIM.fullmatch(model):
                    kind = "mos" if RATED_MOS.fullmatch(model) else "mim"
                    if len(nodes) != len(TERMINALS[kind]):
                        raise MeasureError(f"{path}.{element}: {len(nodes)} nodes for {model}")
                    devices.append(Device(f"{path}.{element}", kind, model,
                                          dict(zip(TERMINALS[kind], map(net, nodes)))))
                elif KIT_DEVICE.fullmatch(model):
                    others[model] += 1
                else:
                    raise MeasureError(f"{path}.{element}: unknown subcircuit or device {model}")
            elif element[0] not in IDEAL_ELEMENTS:
                raise MeasureError(f"{path}.{element}: element type '{element[0]}' is not classified")

    walk(top, instance.lower(), [net.lower() for net in nets], 0)
    if not devices:
        raise MeasureError(f"no 1.8 V device below {top}")
    return devices, others


def terminal_stress(record, devices, start=None, stop=None):
    """Largest |v(a) - v(b)| of every terminal pair over [start, stop].

    Returns (volts, device name, 'a-b') tuples, largest first; ground is node 0.
    """
    t = record["t"]
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    inside = (t >= start) & (t <= stop)
    if start >= stop or np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds fewer than two points")
    if start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record")

    cache = {}

    def wave(node):
        if node not in cache:
            if node == "0":
                cache[node] = np.zeros(np.count_nonzero(inside))
            elif node in record:
                cache[node] = record[node][inside]
            else:
                raise MeasureError(f"net {node} is not in the record")
        return cache[node]

    results = []
    for device in devices:
        terminals = TERMINALS[device.kind]
        for index, first in enumerate(terminals):
            for second in terminals[index + 1:]:
                peak = float(np.max(np.abs(wave(device.nodes[first]) - wave(device.nodes[second]))))
                results.append((peak, device.name, f"{first}-{second}"))
    if not results:
        raise MeasureError("no device terminals to compare")
    results.sort(key=lambda item: -item[0])
    return results


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bayrex.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    power = commands.add_parser("pce", help="power conversion efficiency")
    power.add_argument("file")
    power.add_argument("--cstore", type=float, required=True)
    power.add_argument("--pavail-dbm", type=float, required=True)
    power.add_argument("--freq", type=float, default=900e6)
    power.add_argument("--cycles", type=int, default=200)
    power.add_argument("--columns", default="vrf,iload")

    charge = commands.add_parser("charge", help="time between two levels")
    charge.add_argument("file")
    charge.add_argument("--from", dest="level_from", type=float, required=True)
    charge.add_argument("--to", dest="level_to", type=float, required=True)
    charge.add_argument("--columns", default="vrf")
    charge.add_argument("--column", default="vrf")

    settle = commands.add_parser("settle", help="settled value from three successive windows")
    settle.add_argument("file")
    settle.add_argument("--value", required=True, help="name printed for the settled value")
    settle.add_argument("--last", required=True, help="name printed for the last window")
    settle.add_argument("--gap", required=True, help="name printed for the gap between the two")
    settle.add_argument("--scale", type=float, default=1.0)
    settle.add_argument("--tolerance", type=float, default=1e-6)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "settle":
            result = settled(read_windows(arguments.file), arguments.tolerance)
            print(f"{arguments.value} = {result.value * arguments.scale:.6g}")
            print(f"{arguments.last} = {result.last * arguments.scale:.6g}")
            print(f"{arguments.gap} = {result.gap * abs(arguments.scale):.6g}")
            return 0
        record = read_wrdata(arguments.file, arguments.columns.split(","))
        if arguments.command == "pce":
            value = pce(record["t"], record["vrf"], record["iload"], arguments.cstore,
                        available_power_w(arguments.pavail_dbm), arguments.freq, arguments.cycles)
            print(f"pce_pct = {100 * value:.4f}")
        else:
            if arguments.column not in record:
                raise MeasureError(f"no column {arguments.column}")
            value = charge_time(record["t"], record[arguments.column],
                                arguments.level_from, arguments.level_to)
            print(f"charge_us = {value * 1e6:.6f}")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
