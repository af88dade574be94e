# ---------------------------------------------------------------------------
# test_measure.py  known-answer tests of the waveform measurements
# ---------------------------------------------------------------------------
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from bayrex import measure
from bayrex.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "generated"
F_RF = 900e6


def case_file(name):
    CASES.mkdir(parents=True, exist_ok=True)
    return CASES / name


def sine_record(v0, amplitude, resistance, cycles=220, slope=0.0, points=40):
    t = np.arange(cycles * points + 1) / (points * F_RF)
    vrf = v0 + slope * t + amplitude * np.sin(2 * math.pi * F_RF * t)
    return t, vrf, vrf / resistance


# ---------------------------------------------------------------- PCE
def test_sine_into_resistor():
    t, vrf, iload = sine_record(1.0, 0.2, 200e3)
    p_avail = measure.available_power_w(-15)
    expected = (1.0 ** 2 + 0.2 ** 2 / 2) / 200e3 / p_avail
    assert measure.pce(t, vrf, iload, 0.0, p_avail, F_RF) == pytest.approx(expected, rel=1e-3)


def test_sine_unequal_loads_rank_both_ways():
    p_avail = measure.available_power_w(-15)
    light = measure.pce(*sine_record(1.0, 0.1, 400e3), 0.0, p_avail, F_RF)
    heavy = measure.pce(*sine_record(1.0, 0.1, 100e3), 0.0, p_avail, F_RF)
    assert heavy == pytest.approx(4 * light, rel=1e-3)
    assert measure.fastest([1 / heavy, 1 / light]) == 0
    assert measure.fastest([1 / light, 1 / heavy]) == 1


@pytest.mark.parametrize("slope", [2e4, -2e4])
def test_stored_energy_sign(slope):
    # 22 pF ramping at +-20 mV/us with no load: only the capacitor term counts
    t, vrf, _ = sine_record(1.0, 0.0, 1.0, slope=slope)
    c_store = 22e-12
    p_avail = measure.available_power_w(-15)
    span = 200 / F_RF
    v_end = 1.0 + slope * t[-1]
    v_start = v_end - slope * span
    # the measure averages the first and last cycle, half a cycle in from each end
    v_start += slope * 0.5 / F_RF
    v_end -= slope * 0.5 / F_RF
    expected = 0.5 * c_store * (v_end ** 2 - v_start ** 2) / span / p_avail
    value = measure.pce(t, vrf, np.zeros_like(t), c_store, p_avail, F_RF)
    assert value == pytest.approx(expected, rel=1e-3)
    assert math.copysign(1, value) == math.copysign(1, slope)


def test_truncated_record_rejected():
    t, vrf, iload = sine_record(1.0, 0.2, 200e3, cycles=150)
    with pytest.raises(MeasureError, match="RF cycles"):
        measure.pce(t, vrf, iload, 22e-12, 1e-6, F_RF)


def test_coarse_step_rejected():
    t, vrf, iload = sine_record(1.0, 0.2, 200e3, points=8)
    with pytest.raises(MeasureError, match="time step"):
        measure.pce(t, vrf, iload, 22e-12, 1e-6, F_RF)


def test_bad_arguments_rejected():
    t, vrf, iload = sine_record(1.0, 0.2, 200e3)
    with pytest.raises(MeasureError):
        measure.pce(t, vrf, iload, 22e-12, 0.0, F_RF)
    with pytest.raises(MeasureError):
        measure.pce(t, vrf, iload, -1e-12, 1e-6, F_RF)


# ---------------------------------------------------------------- input impedance
def test_parallel_rc_admittance():
    resistance, capacitance = 8.5e3, 0.6e-12
    t = np.arange(220 * 40 + 1) / (40 * F_RF)
    phase = 2 * math.pi * F_RF * t
    v = 0.5 * np.sin(phase)
    i = v / resistance + capacitance * 0.5 * 2 * math.pi * F_RF * np.cos(phase)
    r_in, c_in = measure.parallel_rc(measure.input_admittance(t, v, i, F_RF), F_RF)
    assert r_in == pytest.approx(resistance, rel=1e-3)
    assert c_in == pytest.approx(capacitance, rel=1e-3)
    # an inductive port reads as negative capacitance
    r_in, c_in = measure.parallel_rc(measure.input_admittance(t, v, 2 * v / resistance - (i - v / resistance), F_RF), F_RF)
    assert r_in == pytest.approx(resistance / 2, rel=1e-3)
    assert c_in == pytest.approx(-capacitance, rel=1e-3)


# ---------------------------------------------------------------- crossings
def test_ramp_charge_time_both_orders():
    slope = 0.25e6  # 0.25 V/us
    t = np.linspace(0, 4e-6, 4001)
    rising = slope * t
    assert measure.charge_time(t, rising, 0.2, 0.6) == pytest.approx(0.4 / slope, rel=1e-6)
    falling = 1.0 - slope * t
    assert measure.charge_time(t, falling, 0.6, 0.2) == pytest.approx(0.4 / slope, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.charge_time(t, rising, 0.6, 0.2)
    with pytest.raises(MeasureError):
        measure.charge_time(t, rising, 0.4, 0.4)


def test_triangle_edges_differ():
    t = np.linspace(0, 4e-6, 4001)
    triangle = np.interp(t, [0, 1e-6, 3e-6, 4e-6], [0.0, 1.0, 0.0, 0.5])
    assert measure.crossing_time(t, triangle, 0.5, "rising") == pytest.approx(0.5e-6, rel=1e-6)
    assert measure.crossing_time(t, triangle, 0.5, "falling") == pytest.approx(2.0e-6, rel=1e-6)
    assert measure.crossing_time(t, triangle, 0.5, "rising", t_from=1e-6) == pytest.approx(4.0e-6, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.crossing_time(t, triangle, 1.5, "rising")
    with pytest.raises(MeasureError):
        measure.crossing_time(t, triangle, 0.5, "up")


def test_fastest_and_worst_rules():
    assert measure.fastest([30.0, 20.0, 25.0]) == 1
    assert measure.fastest([20.0, 30.0, 25.0]) == 0
    assert measure.fastest([25.0, 25.0, 30.0]) == 0
    assert measure.worst([3.0, 7.0, 5.0]) == 1
    assert measure.worst([7.0, 3.0, 5.0]) == 0
    assert measure.worst([3.0, 7.0, 5.0], larger_is_worse=False) == 0
    with pytest.raises(MeasureError):
        measure.fastest([])


# ---------------------------------------------------------------- files
def write_columns(path, columns, header=None):
    with open(path, "w") as handle:
        if header:
            handle.write(" ".join(header) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_file_round_trip_both_layouts():
    t, vrf, iload = sine_record(1.0, 0.2, 200e3)
    single = case_file("single.txt")
    write_columns(single, [t, vrf, iload], header=["time", "v(vrf)", "i(vload)"])
    record = measure.read_wrdata(single)
    assert list(record) == ["t", "v(vrf)", "i(vload)"]
    assert np.allclose(record["v(vrf)"], vrf)

    pairs = case_file("pairs.txt")
    write_columns(pairs, [t, vrf, t, iload])
    record = measure.read_wrdata(pairs, ["vrf", "iload"], singlescale=False)
    assert np.allclose(record["iload"], iload)


@pytest.mark.parametrize("content, reason", [
    ("", "fewer than two"),
    ("0 1.0\n1e-9 x\n", "not a number"),
    ("0 1.0 2.0\n1e-9 1.0\n", "columns"),
    ("1e-9 1.0\n0 1.0\n", "goes backwards"),
    ("0 1.0\n0 1.0\n", "does not advance"),
    ("0 1.0\n1e-9 nan\n", "NaN"),
])
def test_garbled_files_rejected(content, reason):
    path = case_file("garbled.txt")
    path.write_text(content)
    with pytest.raises(MeasureError, match=reason):
        measure.read_wrdata(path)


def test_repeated_time_point_accepted():
    path = case_file("breakpoint.txt")
    path.write_text("0 0.0\n1e-9 1.0\n1e-9 1.0\n2e-9 2.0\n")
    record = measure.read_wrdata(path, ["v"])
    assert measure.crossing_time(record["t"], record["v"], 1.5, "rising") == pytest.approx(1.5e-9)


def test_missing_file_rejected():
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(CASES / "absent.txt")


# ---------------------------------------------------------------- command line
def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "bayrex.measure", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_pce_and_garbled():
    t, vrf, iload = sine_record(1.0, 0.2, 200e3)
    path = case_file("cli.txt")
    write_columns(path, [t, vrf, iload])
    result = run_cli("pce", str(path), "--cstore", "0", "--pavail-dbm", "-15")
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("=")[1])
    expected = 100 * (1.0 + 0.02) / 200e3 / measure.available_power_w(-15)
    assert value == pytest.approx(expected, rel=1e-3)

    bad = case_file("cli_bad.txt")
    bad.write_text("0 1.0 0\n1e-9 oops 0\n")
    result = run_cli("pce", str(bad), "--cstore", "0", "--pavail-dbm", "-15")
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_cli_charge():
    t = np.linspace(0, 4e-6, 4001)
    path = case_file("ramp.txt")
    write_columns(path, [t, 0.25e6 * t])
    result = run_cli("charge", str(path), "--from", "0.2", "--to", "0.6")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(1.6, rel=1e-4)


# ---------------------------------------------------------------- settling
def decay_windows(final, step, tau, width, count=3, points=2001):
    """Means of final + step exp(-t/tau) over equal successive windows."""
    means = []
    for index in range(count):
        t = np.linspace(index * width, (index + 1) * width, points)
        means.append(float(np.trapezoid(final + step * np.exp(-t / tau), t) / width))
    return means


@pytest.mark.parametrize("step", [8e-9, -8e-9])
def test_exponential_both_directions(step):
    final = 12.9e-9
    windows = decay_windows(final, step, tau=2e-6, width=1e-6)
    result = measure.settled(windows)
    assert result.value == pytest.approx(final, rel=1e-6)
    assert result.last == windows[-1]
    assert result.gap == pytest.approx(abs(windows[-1] - final), rel=1e-4)
    # a falling record settles below its last window, a rising one above
    assert math.copysign(1, windows[-1] - result.value) == math.copysign(1, step)


def test_halving_windows_exact():
    result = measure.settled([10.0, 6.0, 4.0])
    assert result.value == pytest.approx(2.0, abs=1e-12)
    assert result.gap == pytest.approx(2.0, abs=1e-12)
    result = measure.settled([-10.0, -6.0, -4.0])
    assert result.value == pytest.approx(-2.0, abs=1e-12)


def test_constant_windows_settled():
    result = measure.settled([12.9e-9] * 3)
    assert result.value == 12.9e-9
    assert result.gap == 0
    assert measure.settled([0.0, 0.0, 0.0]).value == 0


@pytest.mark.parametrize("windows, reason", [
    ([1.0, 2.0, 3.0], "equal steps"),
    ([1.0, 2.0, 1.5], "turn back"),
    ([1.0, 1.5, 2.5], "further apart"),
    ([1.0, 1.0, 1.5], "further apart"),
    # the sense bench at tt read these three windows (nA); a 0.996 step ratio
    # extrapolated them to 2776 nA
    ([126.18, 134.72, 143.23], "too slowly"),
    ([-126.18, -134.72, -143.23], "too slowly"),
])
def test_unsettled_windows_rejected(windows, reason):
    with pytest.raises(measure.NotSettled, match=reason):
        measure.settled(windows)


@pytest.mark.parametrize("windows", [[1.0, 2.0], [1.0, 2.0, 3.0, 4.0], [1.0, math.nan, 0.5], ["a", 1, 2], None])
def test_garbled_windows_rejected(windows):
    with pytest.raises(MeasureError):
        measure.settled(windows)


def test_cli_settle_and_garbled():
    path = case_file("windows.txt")
    path.write_text("w1 = 1.0e-08\nw2 = 6.0e-09\nw3 = 4.0e-09\n")
    result = run_cli("settle", str(path), "--value", "iout_na", "--last", "iout_last_na",
                     "--gap", "settle_gap_na", "--scale", "1e9")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["iout_na"]) == pytest.approx(2.0, rel=1e-6)
    assert float(printed["iout_last_na"]) == pytest.approx(4.0, rel=1e-6)
    assert float(printed["settle_gap_na"]) == pytest.approx(2.0, rel=1e-6)

    # a current read with its sign turned keeps a positive gap
    result = run_cli("settle", str(path), "--value", "ileak_na", "--last", "ileak_last_na",
                     "--gap", "leak_gap_na", "--scale=-1e9")
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["ileak_na"]) == pytest.approx(-2.0, rel=1e-6)
    assert float(printed["leak_gap_na"]) == pytest.approx(2.0, rel=1e-6)

    for content in ["1e-8\n6e-9\n", "1e-8\nx\n4e-9\n", "1e-8\n2e-8\n1e-8\n"]:
        path.write_text(content)
        result = run_cli("settle", str(path), "--value", "a", "--last", "b", "--gap", "c")
        assert result.returncode != 0
        assert result.stdout == ""
    result = run_cli("settle", str(CASES / "absent.txt"), "--value", "a", "--last", "b", "--gap", "c")
    assert result.returncode != 0 and "cannot read" in result.stderr


# ---------------------------------------------------------------- device stress
def write_raw(path, names, columns, points=None, flags="real", cut=0):
    data = np.column_stack(columns).astype("<f8")
    lines = ["Title: stress case", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points or data.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = data.tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body[:len(body) - cut])


NETLIST = """
.subckt pair A B VSS
* gate across the pair, plates across A and ground
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
+ ad={1*0.29} as=0.29 pd=2.58 ps=2.58
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4    $ plate load
XR1 A B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=10
CW B VSS 5f
.ends
.subckt top IN OUT VSS
XP IN MID VSS pair
XQ MID OUT VSS pair
.ends
"""


def pair_record():
    t = np.linspace(0, 20 / F_RF, 2001)
    phase = 2 * math.pi * F_RF * t
    return {"t": t, "in": 0.9 + 0.5 * np.sin(phase), "xtop.mid": 0.6 - 0.9 * np.sin(phase),
            "out": 0.5 + 0.1 * np.sin(phase)}


def test_netlist_walk_names_flat_nets():
    devices, others = measure.rated_devices(NETLIST, "top", "XTOP", ["in", "out", "0"])
    names = [device.name for device in devices]
    assert names == ["xtop.xp.xm1", "xtop.xp.xc1", "xtop.xq.xm1", "xtop.xq.xc1"]
    assert devices[0].nodes == {"d": "in", "g": "xtop.mid", "s": "0", "b": "0"}
    assert devices[3].nodes == {"c0": "xtop.mid", "c1": "0"}
    assert others == {"sky130_fd_pr__res_xhigh_po": 2}


def test_known_pair_stress_both_orders():
    devices, _ = measure.rated_devices(NETLIST, "top", "xtop", ["in", "out", "0"])
    # in against mid swings 0.3 V +- 1.4 V, so d-g of the first stage peaks at 1.7 V
    results = measure.terminal_stress(pair_record(), devices)
    assert results[0][1:] == ("xtop.xp.xm1", "d-g")
    assert results[0][0] == pytest.approx(1.7, abs=1e-4)
    assert results[1][0] == pytest.approx(1.5, abs=1e-4)

    # a larger swing on out moves the worst to the second stage
    record = pair_record()
    record["out"] = 0.5 + 1.5 * np.sin(2 * math.pi * F_RF * record["t"])
    results = measure.terminal_stress(record, devices)
    assert results[0][1:] == ("xtop.xq.xm1", "d-g")
    assert results[0][0] == pytest.approx(2.5, abs=1e-4)

    # a window ending a tenth of a cycle in, where in against ground leads
    early = measure.terminal_stress(pair_record(), devices, 0, 0.105 / F_RF)[0]
    assert early[1:] == ("xtop.xp.xm1", "d-s")
    assert early[0] == pytest.approx(0.9 + 0.5 * math.sin(0.2 * math.pi), abs=1e-6)


def test_stress_inputs_rejected():
    devices, _ = measure.rated_devices(NETLIST, "top", "xtop", ["in", "out", "0"])
    record = pair_record()
    del record["out"]
    with pytest.raises(MeasureError, match="not in the record"):
        measure.terminal_stress(record, devices)
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.terminal_stress(pair_record(), devices, 1e-9, 1e-9)
    with pytest.raises(MeasureError, match="unknown subcircuit"):
        measure.rated_devices(NETLIST.replace("pair\n.ends", "pairs\n.ends"), "top", "xtop", ["in", "out", "0"])
    with pytest.raises(MeasureError, match="4 nets for the 3 ports"):
        measure.rated_devices(NETLIST, "top", "xtop", ["in", "out", "0", "x"])
    with pytest.raises(MeasureError, match="opens inside"):
        measure.rated_devices(NETLIST.replace(".ends\n.subckt top", ".subckt top"), "top", "xtop", ["in", "out", "0"])


def test_raw_round_trip_and_garbled():
    record = pair_record()
    names = ["time", "v(in)", "v(xtop.mid)", "v(out)"]
    columns = [record["t"], record["in"], record["xtop.mid"], record["out"]]
    path = case_file("stress.raw")
    write_raw(path, names, columns)
    read = measure.read_raw(path)
    assert sorted(read) == ["in", "out", "t", "xtop.mid"]
    assert np.array_equal(read["xtop.mid"], record["xtop.mid"])

    write_raw(path, names, columns, cut=8)
    with pytest.raises(MeasureError, match="truncated"):
        measure.read_raw(path)
    write_raw(path, names, columns, flags="complex")
    with pytest.raises(MeasureError, match="real"):
        measure.read_raw(path)
    write_raw(path, names, columns, points=10)
    with pytest.raises(MeasureError, match="data bytes"):
        measure.read_raw(path)
    path.write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(MeasureError, match="Binary"):
        measure.read_raw(path)
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_raw(CASES / "absent.raw")
