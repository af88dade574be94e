# ---------------------------------------------------------------------------
# test_harvest.py  Choice of the best count and the start state of the PCE benches
# ---------------------------------------------------------------------------
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import harvest  # noqa: E402


def settled(pce):
    return dict(pce=pce, last=pce, gap=0.0)


def drifting(last, step):
    return dict(pce=None, last=last, step=step, reason="the windows decay too slowly")


def test_best_of_settled_counts():
    assert harvest.best_settled({3: settled(0.08), 2: settled(0.12), 1: settled(0.25)}) == 1


def test_drifting_count_far_below_is_ruled_out(capsys):
    results = {3: drifting(0.094, 0.0013), 2: settled(0.12), 1: settled(0.25)}
    assert harvest.best_settled(results) == 1
    assert "count 3 not settled" in capsys.readouterr().err


def test_drifting_count_that_may_be_best_fails():
    # 0.20 + 10 x 0.006 = 0.26 reaches the settled 0.25
    results = {3: drifting(0.20, 0.006), 1: settled(0.25)}
    with pytest.raises(harvest.BenchError, match="may be the best"):
        harvest.best_settled(results)


def test_no_settled_count_fails():
    with pytest.raises(harvest.BenchError, match="no count settled"):
        harvest.best_settled({6: drifting(0.07, -0.0005), 5: drifting(0.078, -0.0006)})


def test_start_state_from_the_file_for_the_corner(tmp_path, monkeypatch):
    state = dict(vrf=1.1, fractions=[], stages=[dict(gr=0.2, gh=0.1, gc=0.9, x=0.6)],
                 wide=dict(gr=0.2, gc=0.8, x=0.6))
    path = tmp_path / "start_state.json"
    path.write_text(json.dumps({"ff_hot": {"high": {"1": state}}}))
    monkeypatch.setattr(harvest, "STATE_FILE", path)
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_hot")
    assert harvest.start_voltage(harvest.RANGES["high"], 1) == 1.1
    conditions = harvest.stage_conditions("xarr", 1, 1.0, 1.8)
    assert "v(xarr.gc1)=0.1000" in conditions
    assert "v(xarr.gcw)=0.2000" in conditions
    assert "v(xarr.out2)=1.8000" in conditions


def test_start_state_falls_back_to_tt_then_to_the_tables(tmp_path, monkeypatch):
    state = dict(vrf=0.7, fractions=[0.3, 0.6, 0.8], stages=[dict(gr=0.1, gh=0.1, gc=0.3, x=0.1)] * 4)
    path = tmp_path / "start_state.json"
    path.write_text(json.dumps({"tt": {"low": {"4": state}}}))
    monkeypatch.setattr(harvest, "STATE_FILE", path)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    assert harvest.start_voltage(harvest.RANGES["low"], 4) == 0.7
    assert harvest.start_voltage(harvest.RANGES["low"], 5) == harvest.RANGES["low"]["guess"][5]


def test_every_count_has_a_start():
    for settings in harvest.RANGES.values():
        for count in settings["counts"]:
            state = harvest.start_state(count)
            assert len(state["stages"]) == count
            assert len(state["fractions"]) == count - 1


def test_schematic_array_is_renamed_throughout(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / "unused.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    text = harvest.schematic_array().read_text()
    for cell in harvest.SCHEMATIC_CELLS:
        assert f".subckt {cell}_schematic " in text
        assert f".subckt {cell} " not in text
    assert " bayrex_stage_schematic wpass=" in text
    assert " bayrex_stage wpass=" not in text


def test_schematic_array_without_its_subcircuit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(harvest, "SCHEMATIC_CELLS", ("bayrex_stage",))
    with pytest.raises(harvest.BenchError, match="no bayrex_array_schematic"):
        harvest.schematic_array()
