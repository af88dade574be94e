# ---------------------------------------------------------------------------
# test_crossed.py  figure reading and verdicts of the crossed-corner runner
# ---------------------------------------------------------------------------
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import crossed  # noqa: E402


def test_figures_from_echo_and_meas(tmp_path):
    (tmp_path / "run.log").write_text(
        "vrf_peak_v          =  1.746898e+00 at=  4.581000e-06\n"
        "vrf_clamp_v         =  1.671457e+00 from=  1.800000e-05 to=  2.000020e-05\n"
        "ileak12_na = 2.04814\n"
        "ratio_low = 0.9\n"
        "ratio_low = 0.91\n"
        "t12 failed!\n")
    figures = crossed.figures_of(tmp_path)
    assert figures["vrf_peak_v"] == [1.746898]
    assert figures["vrf_clamp_v"] == [1.671457]
    assert figures["ileak12_na"] == [2.04814]
    assert figures["ratio_low"] == [0.9, 0.91]
    assert "t12" not in figures


def test_own_verdicts_hold_every_value():
    rows = [{"name": "ratio", "figure": "ratio_low", "min": 0.895, "max": 0.905},
            {"name": "peak", "figure": "vrf_peak_v", "max": 1.95, "unit": "V"},
            {"name": "typical", "figure": "vrf_peak_v", "max": 1.0, "corners": ["tt"]}]
    verdicts = crossed.judge(rows, {"ratio_low": [0.9, 0.91], "vrf_peak_v": [1.9]})
    assert len(verdicts) == 2
    assert crossed.missed(verdicts[0]) and "0.9 to 0.91" in verdicts[0]
    assert not crossed.missed(verdicts[1])


def test_signoff_verdict_wording():
    assert not crossed.missed("limiter_idle, met on the schematic: 8.2 nA (at most 50) at tt")
    assert crossed.missed("limiter_idle, NOT met on the schematic: 52.7 nA (at most 50) at ff_hot")
    assert not crossed.missed("no VDD in this bench")
