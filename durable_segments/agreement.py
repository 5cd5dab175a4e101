# ----------------------------------------------------------------------------
# agreement.py   model against transistors at the nine DC inputs
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from durable_segments.measure import MeasurementError, evaluate, trial_step


@dataclass
class Comparison:
    theta: float                # the transistors' threshold at this end of their bracket
    model_theta: float          # the model's own trip point
    transistors: np.ndarray     # refined values, LSB
    model: np.ndarray
    differences: np.ndarray     # model less transistors
    largest: float
    worst: int


@dataclass
class Trip:
    model: float                # V at T, from vcm
    bracket: tuple              # the transistors' lowest 1 and highest 0, V at T
    lsb_t: float

    @property
    def from_ends_lsb(self):
        return tuple((self.model - end) / self.lsb_t for end in self.bracket)

    @property
    def error_lsb(self):
        """Distance from the model's trip point to the farther end of the
        bracket, within which the transistors' own trip point may lie."""
        return max(abs(distance) for distance in self.from_ends_lsb)


def compare_at(end, model):
    """The model's refined values (an Evaluation at its own trip point)
    against the transistors' at one end of their threshold bracket."""
    differences = model.refined - end.refined
    worst = int(np.argmax(np.abs(differences)))
    return Comparison(end.theta, model.theta, end.refined, model.refined, differences,
                      float(abs(differences[worst])), worst)


def compare(result, model_records, model_theta):
    """Refined values of the model against those of a transistor Result.

    Integer codes are not compared, because an input near a code edge can
    convert one code apart on each side and still agree. Each side is refined
    at its own threshold: the model at the trip point that its parameters
    give, the transistors at each end of their bracket, and the larger
    difference is kept. A shared threshold would cancel any error in the
    model's trip point.
    """
    transistor_records = result.conversions
    if len(model_records) != len(transistor_records):
        raise MeasurementError(f"{len(model_records)} model conversions for "
                               f"{len(transistor_records)} transistor conversions")
    for index, (model, transistor) in enumerate(zip(model_records, transistor_records)):
        if abs(model.vin - transistor.vin) > 1e-9:
            raise MeasurementError(f"input {index}: model at {model.vin:.9g} V, "
                                   f"transistors at {transistor.vin:.9g} V")
    model_lsb = trial_step(model_records)
    model = evaluate(model_records, model_theta, model_lsb)
    ends = [compare_at(end, model) for end in result.ends]
    trip = Trip(model_theta, result.bracket, result.lsb_t)
    return max(ends, key=lambda end: end.largest), model_lsb, trip
