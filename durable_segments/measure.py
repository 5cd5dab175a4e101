# ----------------------------------------------------------------------------
# measure.py   conversion records and endpoint code error
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from durable_segments.wavefile import read_wave

WAVE_NAMES = ("top", "vcm", "vin", "comp_clk", "comp", "valid", "track",
              "code9", "code8", "code7", "code6", "code5",
              "code4", "code3", "code2", "code1", "code0")
BITS          = 10
MSB_STEP      = 256       # LSB between the first two trials
INPUTS        = 9
RESIDUE_LEAD  = 5e-9      # before valid rises
TRIAL_LEAD    = 2e-9      # before comp_clk rises
DECISION_LEAD = 5e-9      # before comp_clk falls
CODE_DELAY    = 600e-9    # after valid rises

# The residue window is never narrower than this, in LSB either side. A
# decision within the comparator's noise of the threshold (held within
# 0.25 LSB rms) can go either way without being wrong, and two trials 19 uV
# apart did so in one tt sample. A wrong decision from a fault leaves the
# residue a whole LSB or more outside.
TOLERANCE_FLOOR = 0.25

class MeasurementError(ValueError):
    pass


class WindowError(MeasurementError):
    pass


@dataclass
class Conversion:
    vin: float
    residue: float
    code: int
    trials: np.ndarray
    decisions: np.ndarray


@dataclass
class Evaluation:
    theta: float
    rho: np.ndarray
    refined: np.ndarray
    errors: np.ndarray
    largest: float
    worst: int


@dataclass
class Result:
    conversions: list
    lsb_t: float
    tolerance: float
    ends: tuple         # evaluations at the low and high end of the bracket

    @property
    def bracket(self):
        return tuple(end.theta for end in self.ends)

    @property
    def chosen(self):
        return max(self.ends, key=lambda end: end.largest)

    @property
    def code_error_lsb(self):
        return self.chosen.largest

    @property
    def worst(self):
        return self.chosen.worst

    @property
    def theta(self):
        return self.chosen.theta

    @property
    def refined(self):
        return self.chosen.refined

    @property
    def errors(self):
        return self.chosen.errors

    @property
    def codes(self):
        return np.array([conversion.code for conversion in self.conversions])


# ----------------------------------------------------------------------------
# Edges and samples
# ----------------------------------------------------------------------------

def crossings(time, signal, level, rising=True):
    below = signal < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    start, end = signal[index], signal[index + 1]
    return time[index] + (level - start) * (time[index + 1] - time[index]) / (end - start)


def sample(time, signal, at):
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"sample at {at:.6g} s lies outside the wave "
                               f"({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(at, time, signal))


# ----------------------------------------------------------------------------
# Conversion records
# ----------------------------------------------------------------------------

def conversions(wave, vdd, expected=INPUTS):
    time = wave["time"]
    level = vdd / 2
    difference = wave["top"] - wave["vcm"]

    valid_rises = crossings(time, wave["valid"], level, rising=True)
    if len(valid_rises) != expected:
        raise MeasurementError(f"{len(valid_rises)} valid rising edges, expected {expected}")
    clock_rises = crossings(time, wave["comp_clk"], level, rising=True)
    clock_falls = crossings(time, wave["comp_clk"], level, rising=False)

    records = []
    previous = -np.inf
    for index, valid in enumerate(valid_rises):

        # the ten decisions before valid
        rises = clock_rises[(clock_rises > previous) & (clock_rises < valid)]
        if len(rises) < BITS:
            raise MeasurementError(f"conversion {index}: {len(rises)} comp_clk pulses, "
                                   f"expected {BITS}")
        trials, decisions = [], []
        for rise in rises[-BITS:]:
            falls = clock_falls[clock_falls > rise]
            if not falls.size:
                raise MeasurementError(f"conversion {index}: comp_clk never falls "
                                       f"after {rise:.6g} s")
            trials.append(sample(time, difference, rise - TRIAL_LEAD))
            decisions.append(sample(time, wave["comp"], falls[0] - DECISION_LEAD) > level)

        # output code
        code = 0
        for bit in range(BITS):
            high = sample(time, wave[f"code{bit}"], valid + CODE_DELAY) > level
            code |= int(high) << bit

        records.append(Conversion(
            vin=sample(time, wave["vin"], valid - RESIDUE_LEAD),
            residue=sample(time, difference, valid - RESIDUE_LEAD),
            code=code,
            trials=np.array(trials),
            decisions=np.array(decisions)))
        previous = valid
    return records


# ----------------------------------------------------------------------------
# Scale and threshold
# ----------------------------------------------------------------------------

def trial_step(records):
    steps = [abs(record.trials[1] - record.trials[0]) for record in records]
    lsb_t = float(np.mean(steps)) / MSB_STEP
    if not lsb_t > 0:
        raise MeasurementError(f"LSB at the top plate is {lsb_t:.6g} V, not positive")
    return lsb_t


def threshold_bracket(records):
    trials = np.concatenate([record.trials for record in records])
    decisions = np.concatenate([record.decisions for record in records])
    if decisions.all() or not decisions.any():
        raise MeasurementError("decisions inconsistent: every decision has the same value")
    low = trials[~decisions].max()
    high = trials[decisions].min()
    if low >= high:
        raise MeasurementError(f"decisions inconsistent: a 0 at {low * 1e3:.4f} mV "
                               f"lies above a 1 at {high * 1e3:.4f} mV")
    return float(low), float(high)


# ----------------------------------------------------------------------------
# Residue and refined value
# ----------------------------------------------------------------------------

def residue_window(index, residue, theta, lsb_t, tolerance):
    rho = (residue - theta) / lsb_t
    if not -1 - tolerance < rho <= tolerance:
        raise WindowError(f"conversion {index}: residue {rho:.4f} LSB outside "
                          f"({-1 - tolerance:.4f}, {tolerance:.4f}], a wrong decision")
    return rho


def refine(code, rho):
    return code - rho


# ----------------------------------------------------------------------------
# Endpoint code error
# ----------------------------------------------------------------------------

def endpoint_line(vin, refined):
    if vin[-1] == vin[0]:
        raise MeasurementError("end inputs are equal, no endpoint line")
    slope = (refined[-1] - refined[0]) / (vin[-1] - vin[0])
    return lambda value: refined[0] + slope * (value - vin[0])


def code_error(vin, refined, codes):
    vin = np.asarray(vin, dtype=float)
    line = endpoint_line(vin, np.asarray(refined, dtype=float))
    errors = np.asarray(codes) + 0.5 - line(vin)
    worst = int(np.argmax(np.abs(errors)))
    return errors, float(abs(errors[worst])), worst


# ----------------------------------------------------------------------------
# Whole measurement
# ----------------------------------------------------------------------------

def evaluate(records, theta, lsb_t):
    """Code errors with the threshold taken at theta."""
    rho = np.array([(record.residue - theta) / lsb_t for record in records])
    codes = np.array([record.code for record in records])
    refined = refine(codes, rho)
    vin = [record.vin for record in records]
    errors, largest, worst = code_error(vin, refined, codes)
    return Evaluation(theta, rho, refined, errors, largest, worst)


def measure(wave, vdd, expected=INPUTS):
    records = conversions(wave, vdd, expected)
    lsb_t = trial_step(records)

    # window about the middle of the bracket
    low, high = threshold_bracket(records)
    middle = (low + high) / 2
    tolerance = max((high - low) / 2 / lsb_t, TOLERANCE_FLOOR)
    for index, record in enumerate(records):
        residue_window(index, record.residue, middle, lsb_t, tolerance)

    # An error in the threshold moves both refined endpoints and so every
    # code error by the same amount, so each end of the bracket is tried and
    # the larger worst error is kept (Result.chosen).
    ends = (evaluate(records, low, lsb_t), evaluate(records, high, lsb_t))
    return Result(records, lsb_t, tolerance, ends)


def measure_file(path, vdd, expected=INPUTS):
    return measure(read_wave(path, WAVE_NAMES), vdd, expected)
