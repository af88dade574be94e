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
