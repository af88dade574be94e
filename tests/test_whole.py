# ---------------------------------------------------------------------------
# test_whole.py  Reduction of the whole-circuit benches
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import whole  # noqa: E402
from harvest import BenchError  # noqa: E402

LOG_LOW = """
score6 = 128
score5 = 40
score4 = 77
timeouts = 1
"""


# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------
def test_window_mean_of_a_ramp():
    t = np.linspace(0.0, 10.0, 41)
    # window ends fall between samples
    assert whole.window_mean(t, 3 * t, 1.1, 6.3) == pytest.approx(3 * 3.7)


def test_window_mean_of_a_step():
    t = np.array([0.0, 1.0, 1.0 + 1e-9, 4.0])
    y = np.array([0.0, 0.0, 2.0, 2.0])
    assert whole.window_mean(t, y, 0.0, 4.0) == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("peak_at", [2.0, 8.0])
def test_window_max_ignores_samples_outside(peak_at):
    t = np.linspace(0.0, 10.0, 101)
    y = np.where(np.isclose(t, peak_at), 5.0, 0.0) + np.where(np.isclose(t, 5.0), 1.0, 0.0)
    start, stop = (4.0, 10.0) if peak_at < 5 else (0.0, 6.0)
    assert whole.window_max(t, y, start, stop) == pytest.approx(1.0)
    assert whole.window_max(t, y, 0.0, 10.0) == pytest.approx(5.0)


def test_window_outside_the_record_fails():
    t = np.linspace(0.0, 5.0, 11)
    with pytest.raises(BenchError):
        whole.window_mean(t, t, 4.0, 6.0)
    with pytest.raises(BenchError):
        whole.window_max(t, t, 3.0, 3.0)


# ---------------------------------------------------------------------------
# Trial report
# ---------------------------------------------------------------------------
def test_trial_report_in_either_order():
    forward = whole.trial_report(LOG_LOW, (6, 5, 4))
    backward = whole.trial_report("\n".join(reversed(LOG_LOW.splitlines())), (6, 5, 4))
    assert forward == backward == ({6: 128, 5: 40, 4: 77}, 1)


@pytest.mark.parametrize("dropped", ["score5", "timeouts"])
def test_trial_report_missing_line_fails(dropped):
    log = "\n".join(line for line in LOG_LOW.splitlines() if not line.startswith(dropped))
    with pytest.raises(BenchError):
        whole.trial_report(log, (6, 5, 4))


# ---------------------------------------------------------------------------
# Lock record
# ---------------------------------------------------------------------------
def write_lock_record(path, code, vdd=1.8, lock_ns=10_000.0, supply_a=1e-6):
    t = np.linspace(0.0, 12e-6, 1201)
    columns = {name: np.zeros_like(t) for name in whole.LOCK_VECTORS}
    columns["lock"] = np.where(t >= lock_ns * 1e-9, vdd, 0.0)
    for bit in range(3):
        columns[f"code{bit}"][:] = vdd if code >> bit & 1 else 0.0
    # sources deliver current, so i(V) is negative
    columns["idd"][:] = -0.75 * supply_a
    columns["iref"][:] = -0.25 * supply_a
    data = np.column_stack([t] + [columns[name] for name in whole.LOCK_VECTORS])
    np.savetxt(path, data)


@pytest.mark.parametrize("code, expected", [(6, 1), (5, 0)])
def test_lock_reduction(tmp_path, capsys, code, expected):
    record = tmp_path / "whole.txt"
    write_lock_record(record, code)
    assert whole.reduce_whole(record, LOG_LOW, 1.8, (6, 5, 4)) == code
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["code"] == str(code)
    assert float(printed["ictl_ua"]) == pytest.approx(1.0, rel=1e-3)
    assert float(printed["lock_us"]) == pytest.approx(10.0 - 0.2005, abs=0.011)
    assert printed["locked_timeout"] == str(expected)
    assert printed["timeouts"] == "1"


def test_lock_reduction_without_lock_fails(tmp_path):
    record = tmp_path / "whole.txt"
    write_lock_record(record, 5, lock_ns=20_000.0)
    with pytest.raises(BenchError):
        whole.reduce_whole(record, LOG_LOW, 1.8, (6, 5, 4))
