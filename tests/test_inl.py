# ----------------------------------------------------------------------------
# test_inl.py   INL from levels and ramps, record files
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from durable_segments.inl import (CODES, SAMPLING_SHARE, Record, RecordError,
                                  inl_from_histogram, inl_from_levels, over_range, ramp,
                                  read_record, write_record)

CASES = Path(__file__).resolve().parent / "cases"
LSB   = 1.2 / 1008


# ----------------------------------------------------------------------------
# INL with known answers
# ----------------------------------------------------------------------------

def ideal_levels(gain=1.0, offset=0.0):
    return offset + gain * LSB * np.arange(1, CODES)


def test_offset_and_gain_leave_no_inl():
    assert np.abs(inl_from_levels(ideal_levels(1.03, 4e-3))).max() < 1e-9


@pytest.mark.parametrize("shift", [+0.4, -0.4])
def test_one_late_level_shows_with_its_sign(shift):
    levels = ideal_levels()
    levels[299] += shift * LSB            # code 300
    inl = inl_from_levels(levels)
    assert inl[300] == pytest.approx(shift, abs=1e-9)
    assert np.abs(np.delete(inl, 300)).max() < 1e-9


def test_endpoint_line_runs_through_codes_1_and_1023():
    levels = ideal_levels()
    levels[1:-1] += 0.5 * LSB * np.sin(np.pi * np.arange(1, CODES - 2) / (CODES - 2))
    inl = inl_from_levels(levels)
    assert inl[0] == inl[1] == inl[-1] == 0
    assert inl[512] == pytest.approx(0.5, abs=1e-3)


def test_ramp_covers_both_ends_at_32_samples_a_code():
    start, stop, conversions = ramp(LSB)
    assert start == -over_range() and stop == pytest.approx(CODES * LSB + over_range())
    assert (conversions - 1) * LSB / (stop - start) >= 32


def test_over_range_is_four_sigma_and_the_mean_at_the_input():
    # 0.65 mV + 4 x 2.5 mV at T, over the 2182 of 2731 fF that sample
    assert SAMPLING_SHARE == pytest.approx(0.799, abs=1e-3)
    assert over_range() == pytest.approx(10.65e-3 / SAMPLING_SHARE)
    assert 13.3e-3 < over_range() < 13.4e-3
    assert over_range(1.0) == pytest.approx(10.65e-3)
    with pytest.raises(RecordError, match="sampling share"):
        over_range(0.0)


@pytest.mark.parametrize("wide", [200, 600])
def test_wide_code_in_a_histogram(wide):
    # code `wide` takes 48 hits and the next one 16, so only the level of
    # the code after it moves, by half an LSB
    counts = np.full(CODES, 32)
    counts[0] = counts[-1] = 300
    counts[wide], counts[wide + 1] = 48, 16
    conversions = counts.sum()
    start = -300 * LSB
    stop = start + (conversions - 1) * LSB / 32
    inl = inl_from_histogram(counts, start, stop, conversions)
    assert inl[wide + 1] == pytest.approx(0.5, abs=1e-9)
    assert np.abs(np.delete(inl, wide + 1)).max() < 1e-9


@pytest.mark.parametrize("end", [0, CODES - 1])
def test_ramp_that_misses_an_end_code_is_refused(end):
    counts = np.full(CODES, 32)
    counts[end] = 0
    with pytest.raises(RecordError, match=f"never reached code {end}"):
        inl_from_histogram(counts, 0.0, 1.2, counts.sum())


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def test_good_case_reads_in_test_mode():
    record = read_record(CASES / "inl_good.csv", test_mode=True)
    assert record.test_mode and record.pins == (0,) * 15
    assert 0.2 < record.peak < 1.0


def test_record_round_trip(tmp_path):
    inl = inl_from_levels(ideal_levels() + 0.2 * LSB * np.cos(np.arange(1, CODES)))
    pins = tuple(range(15))
    write_record(tmp_path / "inl.csv", Record(inl, False, pins, {"samples_per_code": "32.00"}))
    back = read_record(tmp_path / "inl.csv")
    assert not back.test_mode and back.pins == pins
    assert back.notes == {"samples_per_code": "32.00"}
    assert np.abs(back.inl - inl).max() <= 5e-7


REFUSED = {
    "truncated":      "truncated",
    "truncated_last": "truncated",
    "truncated_rows": "codes missing, the first is 700",
    "garbled":        "garbled row",
    "nan":            "code 300 is nan",
    "inf":            "code 301 is inf",
    "missing_code":   "codes missing, the first is 400",
    "duplicate_code": "code 401 given twice",
    "endpoint":       "endpoint code 1023",
    "no_header":      "no header",
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_bad_record_is_refused(case):
    with pytest.raises(RecordError, match=REFUSED[case]):
        read_record(CASES / f"inl_{case}.csv")


def test_normal_mode_record_is_refused_for_identification():
    assert not read_record(CASES / "inl_normal_mode.csv").test_mode
    with pytest.raises(RecordError, match="normal mode, test mode needed"):
        read_record(CASES / "inl_normal_mode.csv", test_mode=True)


def test_header_without_pins_is_refused(tmp_path):
    text = (CASES / "inl_good.csv").read_text().replace("# pins = ", "# pin_word = ")
    (tmp_path / "inl.csv").write_text(text)
    with pytest.raises(RecordError, match="header has no pins"):
        read_record(tmp_path / "inl.csv")


def test_header_with_two_pin_lines_is_refused(tmp_path):
    pins = "# pins = 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0\n"
    text = (CASES / "inl_good.csv").read_text().replace(pins, pins + pins.replace("0 0\n", "0 1\n"))
    (tmp_path / "inl.csv").write_text(text)
    with pytest.raises(RecordError, match="pins given twice in the header"):
        read_record(tmp_path / "inl.csv")


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_record_with_a_bad_value_is_not_written(tmp_path, value):
    inl = np.zeros(CODES)
    inl[77] = value
    with pytest.raises(RecordError, match="code 77"):
        write_record(tmp_path / "inl.csv", Record(inl, True, (0,) * 15))
    assert not (tmp_path / "inl.csv").exists()


def test_sparse_ramp_record_is_refused(tmp_path):
    inl = np.zeros(CODES)
    write_record(tmp_path / "inl.csv", Record(inl, True, (0,) * 15, {"samples_per_code": "8.00"}))
    with pytest.raises(RecordError, match="8.00 samples per code, fewer than 32"):
        read_record(tmp_path / "inl.csv")
