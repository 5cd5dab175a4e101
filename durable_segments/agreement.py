# ----------------------------------------------------------------------------
# agreement.py   model against transistors at the nine DC inputs
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from durable_segments.measure import MeasurementError, evaluate, trial_step


@dataclass
class Comparison:
    theta: float
    transistors: np.ndarray     # refined values, LSB
    model: np.ndarray
    differences: np.ndarray     # model less transistors
    largest: float
    worst: int


def compare_at(end, model_records, model_lsb):
    """The model's refined values against the transistors' at one end of
    their threshold bracket (an Evaluation of the transistor Result)."""
    model = evaluate(model_records, end.theta, model_lsb).refined
    differences = model - end.refined
    worst = int(np.argmax(np.abs(differences)))
    return Comparison(end.theta, end.refined, model, differences, float(abs(differences[worst])), worst)


def compare(result, model_records):
    """Refined values of the model against those of a transistor Result.

    Integer codes are not compared, because an input near a code edge can
    convert one code apart on each side and still agree. Both sides are
    refined with one threshold, taken at each end of the transistors' bracket,
    and the larger difference is kept.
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
    ends = [compare_at(end, model_records, model_lsb) for end in result.ends]
    return max(ends, key=lambda end: end.largest), model_lsb
