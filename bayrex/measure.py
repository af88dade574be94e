# ---------------------------------------------------------------------------
# measure.py  PCE, input impedance and charge-time extraction
# ---------------------------------------------------------------------------
"""Figures from ngspice waveforms.

Records come from ``wrdata`` with ``set wr_singlescale`` (one time column,
then one column per vector) or without it (a time column before every
vector). A header line from ``set wr_vecnames`` is accepted.
"""

import argparse
import math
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

    arguments = parser.parse_args(argv)
    try:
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
