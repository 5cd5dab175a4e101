# ----------------------------------------------------------------------------
# test_tester.py   identification, assignment, pins and levels on the model
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from durable_segments import tester
from durable_segments.calibration import calibrate, draw, sine_inputs, sndr_db
from durable_segments.inl import (CODES, OFFSET_SIGMA, OFFSET_SIGMAS, TRIP_MEAN, RecordError,
                                  over_range)
from durable_segments.model import BINARY, Model, Setting, write_parameters
from durable_segments.tester import (MODEL_RANK, RemapError, assign_from_record,
                                     assign_one_ended, assign_two_ended, identify,
                                     positions_of, positions_on, production_record, raised,
                                     rank_at_drop, read_back, read_parameters, read_pins,
                                     remap_word, sampling_share, sensitivity, static_levels,
                                     static_record, trip_levels, write_pins)

CASES   = Path(__file__).resolve().parent / "cases"
IDEAL   = read_parameters(CASES / "model_ideal.txt")
TYPICAL = read_parameters(CASES / "parameters_tt.txt")
PLANTED = {"seg3": +0.006, "seg9": -0.004, "seg12": +0.0025}    # as in inl_good.csv


@pytest.fixture(autouse=True)
def model_built():
    """Every case runs the model, so a missing binary fails, never skips."""
    if not BINARY.is_file():
        pytest.fail(f"{BINARY} is missing: make model builds it")


def planted(parameters=IDEAL, plates=PLANTED):
    for plate, deviation in plates.items():
        parameters = raised(parameters, plate, 1 + deviation)
    return parameters


def expected_deviations(plates=PLANTED):
    deviations = np.zeros(15)
    for plate, deviation in plates.items():
        deviations[int(plate[3:])] = deviation
    return deviations - deviations.mean()


@pytest.fixture(scope="module")
def matrix(tmp_path_factory):
    return sensitivity(IDEAL, tmp_path_factory.mktemp("sensitivity"))


# ----------------------------------------------------------------------------
# Sensitivity and rank
# ----------------------------------------------------------------------------

def test_rank_at_the_drop_of_the_model(matrix):
    assert matrix.rank == MODEL_RANK
    assert matrix.singular[MODEL_RANK - 1] > 1e3 * matrix.singular[MODEL_RANK]


def test_segment_columns_are_64_units_of_a_thousandth(matrix):
    # seg0 raised by 0.1% is 0.064 LSB at codes 64 to 127 before the gain
    # correction takes its share
    column = matrix.matrix[:, 0]
    assert column[64] == pytest.approx(0.064 * (1 - 63 / 1022), abs=2e-4)


def test_rank_at_drop_finds_the_largest_ratio():
    assert rank_at_drop([10, 8, 5, 4, 1e-6, 1e-7]) == 4
    assert rank_at_drop([10, 1, 0.9, 0.0]) == 3


def test_rank_that_differs_from_the_model_is_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(tester, "MODEL_RANK", MODEL_RANK + 1)
    with pytest.raises(tester.TesterError, match="rank 20 at the singular-value drop"):
        sensitivity(IDEAL, tmp_path)


# ----------------------------------------------------------------------------
# Static levels against the model's bisection
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("test_mode", [True, False])
def test_trip_levels_match_bisection(tmp_path, test_mode):
    rng = np.random.default_rng(3)
    parameters = {name: value * (1 + 0.03 * rng.standard_normal())
                  if name.startswith("unit_") else value for name, value in IDEAL.items()}
    parameters["comparator_offset"] = 4e-3
    parameters["comparator_charge"] = 2e-17
    model = Model(parameters, tmp_path)
    setting = Setting(test_mode=test_mode)
    levels, method, _ = static_levels(model, setting)
    assert method == "trip levels"
    assert np.abs(levels - model.transitions(setting)).max() < 2e-6 * model.lsb


# ----------------------------------------------------------------------------
# Identification
# ----------------------------------------------------------------------------

def test_planted_deviations_return_with_sign_and_size(matrix, tmp_path):
    record = static_record(Model(planted(), tmp_path), Setting(test_mode=True))
    found = identify(matrix, record.inl)
    assert np.abs(found.deviations - expected_deviations()).max() < 2e-5
    assert found.residual_ratio < 1e-3


def test_planted_deviations_return_from_a_noisy_production_record(matrix, tmp_path):
    parameters = planted()
    parameters["comparator_noise"] = 130e-6
    record = production_record(Model(parameters, tmp_path),
                               Setting(test_mode=True, noise_seed=7))
    found = identify(matrix, record.inl)

    # 0.11 LSB rms per decision leaves about 0.05 LSB rms on the record
    assert np.abs(found.deviations - expected_deviations()).max() < 1e-3
    assert np.sign(found.deviations[[3, 9, 12]]).tolist() == [1, -1, 1]


def test_good_case_file_gives_the_planted_deviations(matrix, tmp_path):
    found, order = assign_from_record(matrix, CASES / "inl_good.csv", tmp_path / "pins.csv")
    assert np.abs(found.deviations - expected_deviations()).max() < 2e-5
    assert sorted(order) == list(range(15))


def test_non_finite_record_is_not_fitted(matrix):
    inl = np.zeros(CODES)
    inl[40] = np.nan
    with pytest.raises(tester.TesterError, match="finite"):
        identify(matrix, inl)


BAD_CASES = ["truncated", "truncated_last", "truncated_rows", "garbled", "nan", "inf",
             "missing_code", "duplicate_code", "endpoint", "no_header", "normal_mode"]


@pytest.mark.parametrize("case", BAD_CASES)
def test_bad_record_writes_no_pins(matrix, tmp_path, case):
    with pytest.raises(RecordError):
        assign_from_record(matrix, CASES / f"inl_{case}.csv", tmp_path / "pins.csv")
    assert not (tmp_path / "pins.csv").exists()


# ----------------------------------------------------------------------------
# Decoder positions
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("position", [0, 2, 6, 7, 14])
def test_normal_mode_switches_positions_as_expected(tmp_path, position):
    # Raise physical segment 5 by 2% (1.28 LSB), move it to one position,
    # and read its share of the INL at the first code of each segment level.
    positions = list(range(15))
    positions[5], positions[position] = position, 5
    model = Model(raised(IDEAL, "seg5", 1.02), tmp_path)
    inl = static_record(model, Setting(remap=read_back(model, positions))).inl
    for level in range(1, 16):
        share = inl[64 * level] + 1.28 * (64 * level - 1) / 1022
        assert share == pytest.approx(1.28 * (position in positions_on(level, False)), abs=0.01)


# ----------------------------------------------------------------------------
# Assignment
# ----------------------------------------------------------------------------

DEVIATIONS = np.array([0.31, -0.52, 0.08, 0.77, -0.13, -0.41, 0.22, 0.05,
                       -0.66, 0.47, -0.02, 0.36, -0.29, 0.14, -0.37]) * 1e-2


def test_two_ended_fills_from_both_ends():
    order = assign_two_ended(DEVIATIONS)
    assert sorted(order) == list(range(15))
    smallest = np.argsort(np.abs(DEVIATIONS))
    assert order[0] == smallest[0] and order[14] == smallest[1]

    # each end keeps its running sum within one deviation of zero
    low = np.cumsum(DEVIATIONS[order[:8]])
    high = np.cumsum(DEVIATIONS[order[::-1][:7]])
    assert np.abs(low).max() <= np.abs(DEVIATIONS).max()
    assert np.abs(high).max() <= np.abs(DEVIATIONS).max()


@pytest.mark.parametrize("assign", [assign_two_ended, assign_one_ended])
def test_assignment_follows_values_in_both_orders(assign):
    forward = assign(DEVIATIONS)
    backward = assign(DEVIATIONS[::-1])
    assert backward == [14 - segment for segment in forward]
    assert forward != backward


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

def test_pins_go_through_the_model(tmp_path):
    positions = positions_of(assign_two_ended(DEVIATIONS))
    write_pins(tmp_path / "pins.csv", positions)
    assert read_pins(tmp_path / "pins.csv") == positions
    model = Model(IDEAL, tmp_path)
    word = read_back(model, positions)
    assert [(word >> 4 * segment & 15) ^ segment for segment in range(15)] == positions


@pytest.mark.parametrize("fault, message", [("repeat", "position 3 given to more"),
                                            ("fifteen", "position 15, outside")])
def test_map_that_is_not_a_permutation_is_not_written(tmp_path, fault, message):
    positions = list(range(15))
    positions[8] = 3 if fault == "repeat" else 15
    with pytest.raises(RemapError, match=message):
        write_pins(tmp_path / "pins.csv", positions)
    assert not (tmp_path / "pins.csv").exists()
    with pytest.raises(RemapError, match=message):
        read_back(Model(IDEAL, tmp_path), positions)

    # the logic flags the same map when it reaches the pins
    pins = [position ^ segment for segment, position in enumerate(positions)]
    output = Model(IDEAL, tmp_path).run(["convert"], Setting(remap=remap_word(pins)))
    assert output.remap_error


def test_pin_file_that_is_not_a_permutation_is_refused(tmp_path):
    write_pins(tmp_path / "pins.csv", list(range(15)))
    text = (tmp_path / "pins.csv").read_text().replace("8,8,0", "8,3,11")
    (tmp_path / "pins.csv").write_text(text)
    with pytest.raises(RemapError):
        read_pins(tmp_path / "pins.csv")


# ----------------------------------------------------------------------------
# SNDR and the whole procedure
# ----------------------------------------------------------------------------

def test_sndr_of_a_known_harmonic():
    phase = 2 * np.pi * 67 * np.arange(2048) / 2048
    assert sndr_db(np.sin(phase) + 0.01 * np.sin(3 * phase)) == pytest.approx(40.0, abs=1e-6)


def test_sndr_of_an_ideal_quantizer():
    codes = np.floor(sine_inputs(1.0)).clip(0, CODES - 1)
    assert sndr_db(codes) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


def test_command_line_trims_a_planted_converter(tmp_path, capsys):
    parameters = planted(plates={"seg0": +0.012, "seg1": -0.009, "seg4": +0.007,
                                 "seg10": -0.011, "seg13": +0.006})
    write_parameters(tmp_path / "parameters.txt", parameters)
    assert tester.main([str(tmp_path / "parameters.txt"), "--folder", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["rank"] == "20" and figures["confirmed"] == "1"
    assert float(figures["confirming_peak_inl_lsb"]) <= 1.0
    assert (tmp_path / "pins.csv").exists()


def test_calibration_figures_on_two_draws(tmp_path):
    figures = calibrate(IDEAL, tmp_path, draws=2)
    assert figures["draws"] == 2 and figures["refused_draws"] == 0
    assert figures["identify_error_ratio"] < 0.25
    assert 50 < figures["sndr_db"] < 62


def test_calibration_fails_when_every_record_is_refused(tmp_path):
    # 20 mV of offset hides code 0 from the ramp unless a draw takes off
    # more than 3.5 sigma, which neither of these two does
    parameters = dict(IDEAL, comparator_offset=20e-3)
    with pytest.raises(ValueError, match="refused the record of every one of 2 draws"):
        calibrate(parameters, tmp_path, draws=2)


# ----------------------------------------------------------------------------
# Comparator offset against the ramp's over-range
# ----------------------------------------------------------------------------

def test_sampling_share_is_the_slope_of_t_against_the_input(tmp_path):
    model = Model(TYPICAL, tmp_path)
    known = np.full(CODES, np.nan)
    slope, _ = trip_levels(model, np.arange(1, CODES, 2) * model.lsb,
                           Setting(test_mode=True), known)
    assert -slope == pytest.approx(sampling_share(TYPICAL), rel=1e-9)
    assert sampling_share(TYPICAL) == pytest.approx(0.80, abs=0.005)


@pytest.mark.parametrize("sign", [+1, -1])
def test_four_sigma_of_offset_and_the_mean_reach_both_end_codes(tmp_path, sign):
    offset = sign * (TRIP_MEAN + OFFSET_SIGMAS * OFFSET_SIGMA)
    model = Model(dict(TYPICAL, comparator_offset=offset), tmp_path)
    record = production_record(model, Setting(test_mode=True, noise_seed=11))
    assert float(record.notes["ramp_start_v"]) == pytest.approx(-over_range(
        sampling_share(TYPICAL)), rel=1e-5)


@pytest.mark.parametrize("sign, code", [(+1, 0), (-1, 1023)])
def test_offset_beyond_the_over_range_is_refused(tmp_path, sign, code):
    # Three codes past the over-range, referred back to T. An end code is
    # lost from one to one and a half codes past it.
    share = sampling_share(TYPICAL)
    offset = sign * (over_range(share) + 3 * TYPICAL["vref"] / 1008) * share
    model = Model(dict(TYPICAL, comparator_offset=offset), tmp_path)
    with pytest.raises(RecordError, match=f"never reached code {code}"):
        production_record(model, Setting(test_mode=True, noise_seed=11))


def test_calibration_draws_the_offset_from_the_row_limit_about_its_own():
    own = TYPICAL["comparator_offset"]
    offsets = np.array([draw(TYPICAL, np.random.default_rng([1, index]))["comparator_offset"]
                        for index in range(2000)])
    assert np.mean(offsets) == pytest.approx(own, abs=0.1e-3)
    assert np.std(offsets) == pytest.approx(OFFSET_SIGMA, rel=0.05)
    assert np.abs(offsets - own).max() > 3 * OFFSET_SIGMA
