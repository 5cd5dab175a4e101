# ----------------------------------------------------------------------------
# calibration.py   tester figures over fixed-seed model draws
# ----------------------------------------------------------------------------

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from durable_segments.inl import CODES, OFFSET_SIGMA, SEGMENTS, RecordError, over_range
from durable_segments.model import Model, Setting
from durable_segments.tester import (PEAK_LIMIT, assign_one_ended, convert, identify,
                                     plate_value, positions_of, read_back, sensitivity,
                                     static_record, trim)

SEED         = 1
UNIT_SIGMA   = 0.01     # relative, every unit capacitor
INL_NOISE    = 0.1      # LSB rms, added to the static record of the identification row
SINE_SAMPLES = 2048
SINE_CYCLES  = 67       # prime, so every sample falls on its own phase
SINE_LEVEL   = -0.5     # dBFS


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def draw(parameters, rng):
    """Units at 1% sigma, and the trip point about the corner's own. The
    trip point takes the comparator_offset row's limit as its sigma, which
    the row guarantees, so that no bench reads another's result."""
    drawn = dict(parameters)
    for name in sorted(parameters):
        if name.startswith("unit_"):
            drawn[name] *= 1 + UNIT_SIGMA * rng.standard_normal()
    drawn["comparator_offset"] += OFFSET_SIGMA * rng.standard_normal()
    return drawn


def segment_deviations(parameters):
    """Relative deviation of each segment plate from their mean."""
    values = np.array([plate_value(parameters, f"seg{j}") for j in range(SEGMENTS)])
    return values / values.mean() - 1


# ----------------------------------------------------------------------------
# SNDR of a coherent sine
# ----------------------------------------------------------------------------

def sine_inputs(lsb, samples=SINE_SAMPLES, cycles=SINE_CYCLES, level=SINE_LEVEL):
    amplitude = 10 ** (level / 20) * CODES / 2 * lsb
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return CODES / 2 * lsb + amplitude * np.sin(phase)


def sndr_db(codes, cycles=SINE_CYCLES):
    """Signal over everything else but DC, from a coherent record."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:-1] *= 2        # one-sided, the Nyquist bin once
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if not rest > 0:
        raise ValueError("no noise or distortion in the record; SNDR is unbounded")
    return float(10 * np.log10(signal / rest))


# ----------------------------------------------------------------------------
# One draw
# ----------------------------------------------------------------------------

@dataclass
class Draw:
    identify_error: float       # rms of identified minus drawn deviations, relative
    spread: float               # rms of the drawn deviations
    residual_ratio: float       # fit of the production record
    confirming_peak: float      # LSB, production record after trim
    trimmed_peak: float         # LSB, static, after trim
    untrimmed_peak: float       # LSB, static, normal mode with unprogrammed pins
    one_ended_peak: float       # LSB, static, after a one-ended fill
    sndr_db: float
    bisections: int             # checked static records that needed the model's bisection
    offset_sigmas: float        # drawn trip point from the corner's own, in sigma
    refused: bool = False       # the tester refused the production record

    @property
    def identify_ratio(self):
        return self.identify_error / self.spread


def bisected(record):
    return int(record.notes["method"] == "bisection")


def one_draw(parameters, matrix, folder, index, seed):
    rng = np.random.default_rng([seed, index])
    drawn = draw(parameters, rng)
    model = Model(drawn, folder)
    truth = segment_deviations(drawn)
    offset_sigmas = (drawn["comparator_offset"] - parameters["comparator_offset"]) / OFFSET_SIGMA
    noise_seed = (seed * 1000 + index) * 10 + 1

    # identification row: static test-mode INL plus record noise
    static = static_record(model, Setting(test_mode=True))
    noisy = static.inl.copy()
    noisy[2:-1] += INL_NOISE * rng.standard_normal(CODES - 3)
    error = identify(matrix, noisy).deviations - truth

    identify_error = float(np.sqrt(np.mean(error ** 2)))
    spread = float(np.sqrt(np.mean(truth ** 2)))

    # Comparisons that gate nothing take their levels unchecked, to save
    # time. The same draw's levels for the rows are checked.
    untrimmed = static_record(model, Setting(), check=False)

    # A part whose record the tester refuses is not trimmed, so it counts
    # against the yield instead of stopping the bench.
    try:
        outcome = trim(model, matrix, folder, noise_seed)
    except RecordError as error:
        print(f"calibration: draw {index} refused: {error}", file=sys.stderr)
        return Draw(identify_error, spread, np.nan, np.inf, np.inf, untrimmed.peak, np.inf,
                    np.nan, bisected(static), offset_sigmas, refused=True)
    trimmed = static_record(model, Setting(remap=outcome.remap))
    filled = read_back(model, positions_of(assign_one_ended(outcome.identification.deviations)))
    one_ended = static_record(model, Setting(remap=filled), check=False)

    _, codes, _ = convert(model, sine_inputs(model.lsb),
                          Setting(remap=outcome.remap, noise_seed=noise_seed + 2))

    return Draw(identify_error=identify_error, spread=spread,
                residual_ratio=outcome.identification.residual_ratio,
                confirming_peak=outcome.confirming.peak,
                trimmed_peak=trimmed.peak, untrimmed_peak=untrimmed.peak,
                one_ended_peak=one_ended.peak, sndr_db=sndr_db(codes),
                bisections=bisected(static) + bisected(trimmed),
                offset_sigmas=offset_sigmas)


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def cpu_seconds():
    """CPU time of this process and of the model runs it waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def calibrate(parameters, folder, draws=200, seed=SEED):
    """Figures of the calibration bench over fixed-seed draws; the model's
    comparator noise is the parameter's, an estimate from .noise."""
    begun = cpu_seconds()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    matrix = sensitivity(parameters, folder / "sensitivity")
    results = [one_draw(parameters, matrix, folder / "draw", index, seed)
               for index in range(draws)]
    if all(result.refused for result in results):
        raise ValueError(f"the tester refused the record of every one of {draws} draws")

    def share(values):
        return 100 * float(np.mean(np.asarray(values) <= PEAK_LIMIT))

    def field(name):
        return np.array([getattr(result, name) for result in results])

    ratios = np.array([result.identify_ratio for result in results])
    errors, spreads = field("identify_error"), field("spread")
    return {
        "identify_error_ratio":        float(np.sqrt(np.sum(errors ** 2) / np.sum(spreads ** 2))),
        "trim_yield_pct":              share(field("trimmed_peak")),
        "sndr_db":                     float(np.nanmedian(field("sndr_db"))),
        "identify_ratio_median":       float(np.median(ratios)),
        "identify_ratio_p90":          float(np.percentile(ratios, 90)),
        "residual_ratio_median":       float(np.nanmedian(field("residual_ratio"))),
        "confirmed_pct":               share(field("confirming_peak")),
        "peak_inl_trimmed_p90":        float(np.percentile(field("trimmed_peak"), 90)),
        "peak_inl_untrimmed_p90":      float(np.percentile(field("untrimmed_peak"), 90)),
        "untrimmed_yield_pct":         share(field("untrimmed_peak")),
        "peak_inl_one_ended_p90":      float(np.percentile(field("one_ended_peak"), 90)),
        "one_ended_yield_pct":         share(field("one_ended_peak")),
        "sndr_db_p10":                 float(np.nanpercentile(field("sndr_db"), 10)),
        "refused_draws":               int(field("refused").sum()),
        "ramp_over_range_mv":          over_range(matrix.share) * 1e3,
        "offset_sigma_mv":             OFFSET_SIGMA * 1e3,
        "offset_drawn_max_sigmas":     float(np.abs(field("offset_sigmas")).max()),
        "level_bisections":            int(field("bisections").sum()),
        "draws":                       draws,
        "cpu_seconds":                 cpu_seconds() - begun,
    }
