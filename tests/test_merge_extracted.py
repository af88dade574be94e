# ---------------------------------------------------------------------------
# test_merge_extracted.py  joined sinks and merged fingers
# ---------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_extracted  # noqa: E402

EXTRACTED = """* test array
.subckt cell A B VSS G
X1 A net_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=100
X2 net_2 net_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=150
X3 net_2 B VSS sky130_fd_pr__res_xhigh_po_0p35 l=250
X4 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=8 l=0.15
X5 B G A VSS sky130_fd_pr__nfet_01v8 ad=4 pd=8 as=1 ps=4 w=8 l=0.15
X6 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
C1 net_1 VSS 4e-15
C2 net_2 G 2e-15
C3 net_1 A 6e-15
C4 A VSS 1e-15
C5 net_1 net_2 5e-15
.ends cell
"""


def merged_lines():
    text, _ = merge_extracted.merge(EXTRACTED)
    return [line.split() for line in text.splitlines() if line and not line.startswith("*")]


def test_series_segments_join_into_one_resistor():
    resistors = [fields for fields in merged_lines() if fields[0].startswith("XR")]
    assert len(resistors) == 1
    assert {resistors[0][1], resistors[0][2]} == {"A", "B"}
    assert "l=500" in resistors[0]


def test_joint_capacitance_is_split_between_the_ends():
    capacitors = {tuple(sorted(fields[1:3])): float(fields[3]) for fields in merged_lines()
                  if fields[0].startswith("C")}
    # 4f to VSS and 2f to G split; 6f to the sink's own end and 5f between
    # its segments are inside the sink
    assert capacitors[("A", "VSS")] == pytest.approx(1e-15 + 2e-15)
    assert capacitors[("B", "VSS")] == pytest.approx(2e-15)
    assert capacitors[("A", "G")] == pytest.approx(1e-15)
    assert capacitors[("B", "G")] == pytest.approx(1e-15)
    assert ("A", "B") not in capacitors
    _, summary = merge_extracted.merge(EXTRACTED)
    assert "11.0 fF of 18.0 fF inside the sinks" in summary


def test_parallel_fingers_merge_with_mean_junctions_in_either_orientation():
    devices = [fields for fields in merged_lines() if fields[0].startswith("XM")]
    assert len(devices) == 2
    wide = next(fields for fields in devices if "m=2" in fields)
    settings = dict(field.split("=") for field in wide if "=" in field)
    # X5 has drain and source the other way round, so its ad/as swap
    assert wide[1] == "A" and wide[3] == "B"
    assert float(settings["ad"]) == pytest.approx(1.0)
    assert float(settings["as"]) == pytest.approx(3.0)
    assert float(settings["pd"]) == pytest.approx(4.0)
    assert float(settings["ps"]) == pytest.approx(7.0)
    assert settings["mult"] == "2"
    single = next(fields for fields in devices if "m=2" not in fields)
    assert not any(field.startswith("m=") for field in single)


def test_garbled_or_truncated_netlists_fail():
    with pytest.raises(merge_extracted.NetlistError):
        merge_extracted.merge(EXTRACTED.replace(".ends cell\n", ""))
    with pytest.raises(merge_extracted.NetlistError):
        merge_extracted.merge(EXTRACTED.replace("C4 A VSS 1e-15", "C4 A VSS 1f"))
    with pytest.raises(merge_extracted.NetlistError):
        merge_extracted.merge(EXTRACTED.replace("C4 A VSS 1e-15", "L4 A VSS 1e-9"))


def test_command_exits_non_zero_on_a_missing_file(tmp_path):
    assert merge_extracted.main(["merge", str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
