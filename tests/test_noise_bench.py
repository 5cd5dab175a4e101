# ----------------------------------------------------------------------------
# test_noise_bench.py   pair devices found by their gate nets
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from durable_segments.noise_bench import BenchError, pair_devices, pair_lines

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_schematic_pair():
    devices, widths = pair_devices((ROOT / "blocks" / "comparator.sp").read_text())
    assert devices == {"gate_p": [("xin_p", "sky130_fd_pr__nfet_01v8")],
                       "gate_n": [("xin_n", "sky130_fd_pr__nfet_01v8")]}
    assert widths == {"gate_p": 20.0, "gate_n": 20.0}
    lines = pair_lines((ROOT / "blocks" / "comparator.sp").read_text())
    assert lines["pair_p"] == "let pair_p = onoise.m.xdut.xin_p.msky130_fd_pr__nfet_01v8^2"


def test_fingers_by_gate_net():
    text = (CASES / "comparator_fingers.spice").read_text()
    devices, widths = pair_devices(text)
    assert [name for name, _ in devices["gate_p"]] == ["x0", "x3"]
    assert [name for name, _ in devices["gate_n"]] == ["x1", "x2"]
    assert widths["gate_p"] == pytest.approx(20.0)
    assert pair_lines(text)["pair_n"] == ("let pair_n = onoise.m.xdut.x1.msky130_fd_pr__nfet_01v8^2"
                                          " + onoise.m.xdut.x2.msky130_fd_pr__nfet_01v8^2")


def test_unequal_sides_are_refused():
    text = (CASES / "comparator_fingers.spice").read_text().replace(
        "X3 di_n gate_p tail vss sky130_fd_pr__nfet_01v8 w=10", "X3 di_n gate_p tail vss sky130_fd_pr__nfet_01v8 w=5")
    with pytest.raises(BenchError, match="widths differ"):
        pair_devices(text)


def test_missing_side_is_refused():
    text = (CASES / "comparator_fingers.spice").read_text().replace("gate_n", "gate_x")
    with pytest.raises(BenchError, match="gate_n"):
        pair_devices(text)


def test_missing_subcircuit_is_refused():
    with pytest.raises(BenchError, match="no subcircuit comparator"):
        pair_devices(".subckt sampler a b\n.ends sampler\n")
