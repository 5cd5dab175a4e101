# ----------------------------------------------------------------------------
# test_agreement.py   comparison of model and transistor refined values
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from durable_segments.agreement import compare
from durable_segments.measure import Conversion, MeasurementError, Result, evaluate

LSB_T  = 1.1e-3
THETA  = (1.9e-3, 2.1e-3)      # the transistors' threshold bracket
VREF   = 1.2
INPUTS = [VREF * (0.05 + 0.1125 * index) for index in range(9)]


def record(vin, refined, theta=2e-3, lsb_t=LSB_T):
    """A conversion whose value refined at theta is the given number of LSB."""
    code = int(np.floor(refined))
    rho = code - refined                        # in (-1, 0]
    trials = theta + np.array([256.0, 0.0] + [0.0] * 8) * lsb_t
    return Conversion(vin=vin, residue=theta + rho * lsb_t, code=code,
                      trials=trials, decisions=np.zeros(10, dtype=bool))


def transistor_result(values):
    records = [record(vin, value) for vin, value in zip(INPUTS, values)]
    ends = tuple(evaluate(records, theta, LSB_T) for theta in THETA)
    return Result(records, LSB_T, 0.25, ends)


VALUES = [50.4 + 113.4 * index for index in range(9)]

# The model's records are made at its own trip point, the middle of the
# transistors' bracket, so refined at either end of the bracket the
# transistors' values lie a tenth of a millivolt, 0.1/1.1 LSB, away.
MODEL_THETA = 2e-3
HALF_BRACKET = 0.1 / 1.1


def test_known_difference():
    model = [record(vin, value + (0.3 if index == 4 else 0.0))
             for index, (vin, value) in enumerate(zip(INPUTS, VALUES))]
    comparison, _, trip = compare(transistor_result(VALUES), model, MODEL_THETA)
    assert comparison.worst == 4
    assert comparison.largest == pytest.approx(0.3 + HALF_BRACKET, abs=1e-9)
    assert comparison.theta == THETA[0]
    assert trip.error_lsb == pytest.approx(HALF_BRACKET, abs=1e-9)


def test_tie_at_a_code_edge_agrees():
    # The transistors convert just above the edge of code 512 and the model
    # just below it: one code apart, 0.002 LSB apart once refined.
    values = list(VALUES)
    values[4] = 512.001
    model_values = list(VALUES)
    model_values[4] = 511.999
    model = [record(vin, value) for vin, value in zip(INPUTS, model_values)]
    transistors = transistor_result(values)
    comparison, _, _ = compare(transistors, model, MODEL_THETA)
    assert transistors.conversions[4].code == 512 and model[4].code == 511
    assert comparison.largest == pytest.approx(0.002 + HALF_BRACKET, abs=1e-6)


def test_model_scale_from_its_own_trials():
    # The model's top plate sees twice the transistors' LSB. Its residues are
    # read on its own scale at its own trip point, so only the transistors'
    # half bracket differs.
    model = [record(vin, value, lsb_t=2 * LSB_T) for vin, value in zip(INPUTS, VALUES)]
    comparison, model_lsb, _ = compare(transistor_result(VALUES), model, MODEL_THETA)
    assert model_lsb == pytest.approx(2 * LSB_T)
    assert comparison.largest == pytest.approx(HALF_BRACKET, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    shifts = [0.1, -0.45, 0.2, 0.0, 0.3, -0.1, 0.0, 0.05, -0.2][::order]
    model = [record(vin, value + shift) for vin, value, shift in zip(INPUTS, VALUES, shifts)]
    comparison, _, _ = compare(transistor_result(VALUES), model, MODEL_THETA)
    assert comparison.largest == pytest.approx(0.45 + HALF_BRACKET, abs=1e-9)
    assert comparison.differences[comparison.worst] == pytest.approx(-0.45 - HALF_BRACKET,
                                                                      abs=1e-9)
    assert comparison.theta == THETA[1]


def test_misplaced_trip_point_shows():
    # The model converts exactly as the transistors do, but its parameters
    # put its trip point 0.3 mV above theirs. Refined with one shared
    # threshold the two would agree exactly; refined each at its own, every
    # value moves by 0.3/1.1 LSB, and the trip point lies 0.4 and 0.2 mV
    # from the ends of the bracket.
    model = [record(vin, value) for vin, value in zip(INPUTS, VALUES)]
    comparison, _, trip = compare(transistor_result(VALUES), model, 2.3e-3)
    assert comparison.largest == pytest.approx(0.4 / 1.1, abs=1e-9)
    assert trip.from_ends_lsb == pytest.approx((0.4 / 1.1, 0.2 / 1.1), abs=1e-9)
    assert trip.error_lsb == pytest.approx(0.4 / 1.1, abs=1e-9)
    assert trip.error_lsb > 0.25


def test_refuses_missing_conversion():
    model = [record(vin, value) for vin, value in zip(INPUTS[:-1], VALUES[:-1])]
    with pytest.raises(MeasurementError):
        compare(transistor_result(VALUES), model, MODEL_THETA)
