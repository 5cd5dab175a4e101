# ----------------------------------------------------------------------------
# test_power_bench.py   the power total and its parts
# ----------------------------------------------------------------------------

import pytest

from durable_segments import power_bench
from durable_segments.power_bench import BenchError, counted, parts

SOURCES = {"vdd_uw": 0.02, "comparator_uw": 0.15, "clock_buffer_uw": 0.02,
           "vref_uw": 0.17, "vcm_uw": 0.004}


def test_parts_add_to_the_total():
    figures = parts(SOURCES, 0.35)
    assert figures["analog_uw"] == pytest.approx(0.364)
    assert figures["total_uw"] == pytest.approx(0.714)
    assert figures["comparator_total_uw"] == pytest.approx(0.17)
    assert figures["dac_uw"] == pytest.approx(0.17)
    assert figures["kit_cells_uw"] == pytest.approx(0.02)


def test_a_sinking_source_counts_as_zero():
    sinking = {**SOURCES, "vcm_uw": -0.0176}
    figures = parts(sinking, 0.35)
    assert counted(-0.0176) == 0
    assert figures["vcm_uw"] == pytest.approx(-0.0176)
    assert figures["vcm_counted_uw"] == 0
    assert figures["total_uw"] == pytest.approx(0.71)


def test_a_missing_source_fails(monkeypatch, tmp_path):
    printed = "vdd_uw = 0.02\ncomparator_uw = 0.15\nvref_uw = 0.17\nvcm_uw = 0.004\n"
    monkeypatch.setattr(power_bench.spice, "run", lambda folder, name, text: printed)
    with pytest.raises(BenchError, match="clock_buffer_uw"):
        power_bench.simulate(tmp_path, "deck")
