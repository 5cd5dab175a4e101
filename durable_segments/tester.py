# ----------------------------------------------------------------------------
# tester.py   segment identification, reassignment and pin programming
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from durable_segments.inl import (CODES, SEGMENTS, Record, RecordError, inl_from_histogram,
                                  inl_from_levels, over_range, ramp, read_record, write_record)
from durable_segments.model import BITS, Model, ModelError, Setting
from durable_segments.block_parameters import MAIN_PLATES, node_matrix, unit_names
from durable_segments.block_parameters import read as read_parameters

RAISE      = 1e-3       # relative raise of one plate for its column
MODEL_RANK = 20         # 21 switched plate weights, less the gain taken out by the endpoint line
PEAK_LIMIT = 1.0        # LSB, confirming record
LEVEL_STEP = 1e-6       # LSB, either side of a transition level when it is checked

PLATES = ([f"seg{j}" for j in range(SEGMENTS)] + ["b5", "b4"]
          + [f"sub{k}" for k in range(4)] + ["bridge", "term"])
UNITS  = dict([(f"seg{j}", 4) for j in range(SEGMENTS)] + [("b5", 2), ("b4", 1)]
              + [(f"sub{k}", 2 ** k) for k in range(4)])


class TesterError(ValueError):
    pass


class RemapError(TesterError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def plate_names(parameters, plate):
    """Parameter names that make up one plate."""
    if plate == "bridge":
        return ["c_bridge"]
    if plate == "term":
        return ["c_term"]
    names = [f"unit_{plate}_{unit}" for unit in range(UNITS[plate])]
    missing = [name for name in names if name not in parameters]
    if missing:
        raise TesterError(f"parameters lack {', '.join(missing)}")
    return names


def plate_value(parameters, plate):
    return sum(parameters[name] for name in plate_names(parameters, plate))


def sampling_share(parameters):
    """Share of T's capacitance on the main array, with B floating, which
    is T's step per volt of input."""
    top, bridge, between = node_matrix(parameters)
    main = sum(parameters[name] for name in unit_names(MAIN_PLATES))
    return main / (top - between ** 2 / bridge)


def raised(parameters, plate, factor=1 + RAISE):
    """Parameters with every unit of one plate raised together."""
    changed = dict(parameters)
    for name in plate_names(parameters, plate):
        changed[name] *= factor
    return changed


# ----------------------------------------------------------------------------
# Segment decoder
# ----------------------------------------------------------------------------
# Physical segment j is switched by logical position remap_j ^ j. In normal
# mode position p is on at segment levels p+1 to 7 and from 15-p up, so only
# positions 0 to 6 reach the INL one by one; positions 7 to 14 always switch
# together.

def positions_on(level, test_mode):
    """Logical positions switched to vref at segment level 0 to 15."""
    if test_mode or level < 8:
        return set(range(level))
    return set(range(15 - level, SEGMENTS))


def check_permutation(positions):
    positions = list(positions)
    if len(positions) != SEGMENTS:
        raise RemapError(f"{len(positions)} positions, expected {SEGMENTS}")
    for segment, position in enumerate(positions):
        if not 0 <= position < SEGMENTS:
            raise RemapError(f"segment {segment} at position {position}, outside 0 to 14")
    repeated = sorted({position for position in positions if positions.count(position) > 1})
    if repeated:
        raise RemapError(f"position {repeated[0]} given to more than one segment")
    return positions


def pins_of(positions):
    return [position ^ segment for segment, position in enumerate(check_permutation(positions))]


def remap_word(pins):
    return sum((pin & 0xF) << (4 * segment) for segment, pin in enumerate(pins))


def word_pins(word):
    return [(word >> (4 * segment)) & 0xF for segment in range(SEGMENTS)]


def positions_of(order):
    """Positions of the physical segments from the segment at each position."""
    positions = [None] * SEGMENTS
    for position, segment in enumerate(order):
        positions[segment] = position
    return positions


# ----------------------------------------------------------------------------
# Transition levels with the noise off
# ----------------------------------------------------------------------------
# A decision trips where T - vcm crosses the comparator offset, and T is
# linear in vin for a given switch state, so the trials of one conversion
# place the trip level of every trial word on its path exactly. The search
# reaches word k (lowest set bit b) only for inputs between the transitions
# of k - 2^b and k + 2^b, so the transition of k is its trip level clipped
# to that interval, which also covers missing codes. Every level is then
# checked a millionth of an LSB either side, and the model's own bisection
# stands in if any check fails.

def convert(model, inputs, setting):
    """Codes and decision trials of conversions, read in bulk."""
    inputs = np.asarray(inputs, dtype=float)
    output = model.run(["convert"], setting, "".join(f"{value:.12g}\n" for value in inputs))
    width = 3 + 2 * BITS
    text = "\n".join(output.lines)
    values = np.fromstring(text.replace("conversion", ""), sep=" ")
    if (len(output.lines) != inputs.size or text.count("conversion") != inputs.size
            or values.size != width * inputs.size):
        raise ModelError(f"{len(output.lines)} conversion lines for {inputs.size} inputs, "
                         f"or a garbled one")
    table = values.reshape(inputs.size, width)
    return output, table[:, 1].astype(int), table[:, 3:3 + BITS]


def trip_levels(model, inputs, setting, known, slope=None):
    """Fill in the trip level of every trial word met; return the slope of T
    against vin, or None when T is not linear in vin, and the model's output."""
    output, codes, trials = convert(model, inputs, setting)
    offset = model.parameters["comparator_offset"]

    # Every conversion's first trial is word 512, so it gives the slope
    if slope is None:
        slope, intercept = np.polyfit(inputs, trials[:, 0], 1)
        scatter = np.abs(trials[:, 0] - (slope * inputs + intercept)).max()
        if not slope < 0 or scatter > LEVEL_STEP * model.lsb * abs(slope):
            return None, output

    for decision in range(BITS):
        bit = BITS - 1 - decision
        words = ((codes >> (bit + 1)) << (bit + 1)) | (1 << bit)
        known[words] = inputs + (trials[:, decision] - offset) / -slope
    return slope, output


def resolve(known, lsb):
    """Transition levels from trip levels, coarse bits first, and inputs that
    reach the words still needed."""
    levels = np.full(CODES + 1, np.nan)
    levels[0], levels[CODES] = -np.inf, np.inf
    wanted = []
    for bit in range(BITS - 1, -1, -1):
        half = 1 << bit
        words = np.arange(half, CODES, 2 * half)
        low, high = levels[words - half], levels[words + half]
        ready = ~np.isnan(low) & ~np.isnan(high)
        empty = ready & (low >= high)
        found = ready & ~empty & ~np.isnan(known[words])
        levels[words[empty]] = high[empty]
        levels[words[found]] = np.clip(known[words[found]], low[found], high[found])

        # inputs that reach the prefix of a word not met yet
        needed = ready & ~empty & ~found
        with np.errstate(invalid="ignore"):
            inside = np.where(np.isinf(low), high - half * lsb,
                              np.where(np.isinf(high), low + half * lsb, (low + high) / 2))
        wanted.append(inside[needed])
    return levels[1:CODES], np.concatenate(wanted)


def static_levels(model, setting, check=True, passes=BITS + 1):
    """Transition levels of codes 1 to 1023, the method that found them and
    the pins as the model read them."""
    if setting.noise_seed is not None:
        raise TesterError("static transition levels need the comparator noise off")
    known = np.full(CODES, np.nan)
    slope = None

    # one conversion in each pair of codes meets every word in one pass
    inputs = np.arange(1, CODES, 2) * model.lsb
    for _ in range(passes):
        slope, output = trip_levels(model, inputs, setting, known, slope)
        if slope is None:
            break
        levels, inputs = resolve(known, model.lsb)
        if inputs.size:
            continue
        if not np.isfinite(levels).all():
            break
        if not check:
            return levels, "trip levels, unchecked", output.remap

        targets = np.arange(1, CODES)
        step = LEVEL_STEP * model.lsb
        _, codes, _ = convert(model, np.concatenate([levels - step, levels + step]), setting)
        if (codes[:CODES - 1] < targets).all() and (codes[CODES - 1:] >= targets).all():
            return levels, "trip levels", output.remap
        break
    return model.transitions(setting), "bisection", model.run(["convert"], setting).remap


# ----------------------------------------------------------------------------
# Records from the model
# ----------------------------------------------------------------------------

def static_record(model, setting, check=True):
    """Static INL with the comparator noise off."""
    levels, method, remap = static_levels(model, setting, check)
    return Record(inl_from_levels(levels), setting.test_mode, word_pins(remap),
                  {"source": "transition levels", "method": method,
                   "comparator_noise": "off"})


def production_record(model, setting, share=None):
    """Code-density INL of a ramp past both ends, comparator noise on. The
    over-range takes the sampling share from the model unless given."""
    if setting.noise_seed is None:
        raise TesterError("a production record is taken with the comparator noise on")
    if share is None:
        share = sampling_share(model.parameters)
    start, stop, conversions = ramp(model.lsb, share)
    output, counts = model.histogram(start, stop, conversions, setting)
    samples = (conversions - 1) * model.lsb / (stop - start)
    return Record(inl_from_histogram(counts, start, stop, conversions), setting.test_mode,
                  word_pins(output.remap),
                  {"source": "ramp histogram", "comparator_noise": "on",
                   "noise_seed": setting.noise_seed, "ramp_start_v": f"{start:.6g}",
                   "ramp_stop_v": f"{stop:.6g}", "conversions": conversions,
                   "samples_per_code": f"{samples:.2f}"})


# ----------------------------------------------------------------------------
# Sensitivity matrix
# ----------------------------------------------------------------------------

@dataclass
class Sensitivity:
    matrix: np.ndarray          # LSB, codes by plates, one column per 0.1% raise
    nominal: np.ndarray
    left: np.ndarray
    singular: np.ndarray
    right: np.ndarray
    rank: int
    share: float                # sampling share of the parameters, for the ramp


def rank_at_drop(singular):
    """Rank at the largest ratio between neighbouring singular values."""
    singular = np.asarray(singular, dtype=float)
    ratios = singular[:-1] / np.maximum(singular[1:], np.finfo(float).tiny)
    return int(np.argmax(ratios)) + 1


def sensitivity(parameters, folder):
    test = Setting(test_mode=True)
    nominal = static_record(Model(parameters, folder), test).inl
    columns = [static_record(Model(raised(parameters, plate), folder), test).inl - nominal
               for plate in PLATES]
    matrix = np.array(columns).T
    left, singular, right = np.linalg.svd(matrix, full_matrices=False)
    rank = rank_at_drop(singular)
    if rank != MODEL_RANK:
        raise TesterError(f"rank {rank} at the singular-value drop, the model's is {MODEL_RANK}")
    return Sensitivity(matrix, nominal, left, singular, right.T, rank,
                       sampling_share(parameters))


# ----------------------------------------------------------------------------
# Identification
# ----------------------------------------------------------------------------

@dataclass
class Identification:
    weights: np.ndarray         # per plate, in units of the 0.1% raise
    deviations: np.ndarray      # segments, relative, from their mean
    residual_ratio: float


def identify(sensitivity, inl):
    inl = np.asarray(inl, dtype=float)
    if inl.shape != (CODES,) or not np.isfinite(inl).all():
        raise TesterError("an INL record to fit needs 1024 finite values")
    rank = sensitivity.rank
    left = sensitivity.left[:, :rank]
    weights = sensitivity.right[:, :rank] @ ((left.T @ inl) / sensitivity.singular[:rank])
    residual = inl - sensitivity.matrix @ weights
    size = np.linalg.norm(inl)
    ratio = float(np.linalg.norm(residual) / size) if size > 0 else 0.0
    segments = weights[:SEGMENTS] * RAISE
    return Identification(weights, segments - segments.mean(), ratio)


# ----------------------------------------------------------------------------
# Assignment
# ----------------------------------------------------------------------------
# Both return the physical segment at each logical position. Ties go to the
# lower segment number, so a result never depends on the order of a set.

def closest(remaining, deviations, running):
    return min(remaining, key=lambda segment: (abs(running + deviations[segment]), segment))


def assign_two_ended(deviations):
    """Segment 1 upward and segment 15 downward at once, each end taking the
    capacitor that keeps its own running sum of deviation smallest."""
    deviations = np.asarray(deviations, dtype=float)
    remaining = list(range(SEGMENTS))
    order = [None] * SEGMENTS
    low, high = 0, SEGMENTS - 1
    low_sum = high_sum = 0.0
    while remaining:
        segment = closest(remaining, deviations, low_sum)
        remaining.remove(segment)
        order[low] = segment
        low_sum += deviations[segment]
        low += 1
        if not remaining:
            break
        segment = closest(remaining, deviations, high_sum)
        remaining.remove(segment)
        order[high] = segment
        high_sum += deviations[segment]
        high -= 1
    return order


def assign_one_ended(deviations):
    """Fill from segment 1 upward only, keeping the running sum smallest."""
    deviations = np.asarray(deviations, dtype=float)
    remaining = list(range(SEGMENTS))
    order = []
    running = 0.0
    while remaining:
        segment = closest(remaining, deviations, running)
        remaining.remove(segment)
        order.append(segment)
        running += deviations[segment]
    return order


# ----------------------------------------------------------------------------
# Pin file
# ----------------------------------------------------------------------------

PIN_TITLE   = "# durable-segments remap pins"
PIN_COLUMNS = "segment,position,pin"


def write_pins(path, positions, notes=None):
    """Write the pins for the positions of the physical segments, with notes
    as '# name = value' lines; a map that is not a permutation is refused
    before anything is written."""
    pins = pins_of(positions)
    lines = [PIN_TITLE, f"# remap = {remap_word(pins):015x}"]
    lines += [f"# {name} = {value}" for name, value in (notes or {}).items()]
    lines.append(PIN_COLUMNS)
    lines += [f"{segment},{position},{pin}"
              for segment, (position, pin) in enumerate(zip(positions, pins))]

    # A write cut short must not leave a pin file that reads as whole, so
    # the file is written beside its place and then renamed into it.
    path = Path(path)
    partial = path.with_name(f".{path.name}.partial")
    try:
        partial.write_text("\n".join(lines) + "\n")
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
    return remap_word(pins)


def read_pins(path):
    """Positions of the physical segments from a pin file."""
    text = Path(path).read_text()
    lines = text.split("\n")
    if not text.endswith("\n"):
        raise RemapError(f"{path}: truncated pin file, the last line has no end")
    if len(lines) < 3 or lines[0] != PIN_TITLE or not lines[1].startswith("# remap = "):
        raise RemapError(f"{path}: no pin file header")
    columns = 2
    while columns < len(lines) and lines[columns].startswith("#"):
        columns += 1
    if columns == len(lines) or lines[columns] != PIN_COLUMNS:
        raise RemapError(f"{path}: no column line {PIN_COLUMNS!r} after the header")
    rows = lines[columns + 1:-1]
    if len(rows) != SEGMENTS:
        raise RemapError(f"{path}: {len(rows)} rows, expected {SEGMENTS}")
    positions, pins = [], []
    for segment, line in enumerate(rows):
        try:
            fields = [int(field) for field in line.split(",")]
        except ValueError:
            raise RemapError(f"{path}: garbled row {line!r}") from None
        if len(fields) != 3 or fields[0] != segment or fields[2] != fields[1] ^ segment:
            raise RemapError(f"{path}: row {line!r} does not fit segment {segment}")
        positions.append(fields[1])
        pins.append(fields[2])
    check_permutation(positions)
    if lines[1] != f"# remap = {remap_word(pins):015x}":
        raise RemapError(f"{path}: remap word does not match the rows")
    return positions


def read_back(model, positions):
    """Apply the pins to the model and compare what it read."""
    word = remap_word(pins_of(positions))
    output = model.run(["convert"], Setting(remap=word))
    if output.remap != word or output.remap_error:
        raise RemapError(f"model read pins {output.remap:015x} (remap_error "
                         f"{int(output.remap_error)}), {word:015x} was written")
    return word


# ----------------------------------------------------------------------------
# Procedure
# ----------------------------------------------------------------------------

@dataclass
class Outcome:
    identification: Identification
    order: list
    remap: int
    production: Record
    confirming: Record

    @property
    def passed(self):
        return self.confirming.peak <= PEAK_LIMIT


def identification_record(path):
    """A test-mode record taken with every pin 0, as the procedure takes it
    before it writes any pins."""
    record = read_record(path, test_mode=True)
    if any(record.pins):
        raise RecordError(f"{path}: record taken with pins {' '.join(map(str, record.pins))}, "
                          f"an identification record is taken with every pin 0")
    return record


def assign_from_record(sensitivity, record_path, pin_path, assign=assign_two_ended, notes=None):
    """Fit a test-mode record and write the pins of the new assignment, with
    the notes and the fit's residual ratio in the pin file's header. A
    record that is refused leaves the pin file unwritten."""
    measured = identification_record(record_path)
    identification = identify(sensitivity, measured.inl)
    order = assign(identification.deviations)
    write_pins(pin_path, positions_of(order),
               {**(notes or {}), "residual_ratio": f"{identification.residual_ratio:.4f}"})
    return identification, order


def trim(model, sensitivity, folder, noise_seed, assign=assign_two_ended):
    """Production record in test mode, fit, assignment, pins and the
    confirming record in normal mode. The ramps are set from the parameters
    of the sensitivity, never from the part's own."""
    folder = Path(folder)
    for name in ("production_inl.csv", "pins.csv", "confirming_inl.csv"):
        (folder / name).unlink(missing_ok=True)
    production = production_record(model, Setting(test_mode=True, noise_seed=noise_seed),
                                   sensitivity.share)
    write_record(folder / "production_inl.csv", production)
    identification, order = assign_from_record(sensitivity, folder / "production_inl.csv",
                                               folder / "pins.csv", assign)
    remap = read_back(model, read_pins(folder / "pins.csv"))

    confirming = production_record(model, Setting(remap=remap, noise_seed=noise_seed + 1),
                                   sensitivity.share)
    write_record(folder / "confirming_inl.csv", confirming)
    return Outcome(identification, order, remap, production, confirming)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def run(parameter_file, folder, noise_seed):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameters = read_parameters(parameter_file)
    model = Model(parameters, folder)
    matrix = sensitivity(parameters, folder / "sensitivity")
    lines = [f"plates = {len(PLATES)}",
             f"rank = {matrix.rank}",
             f"singular_at_drop = {matrix.singular[matrix.rank - 1]:.4g}",
             f"singular_below_drop = {matrix.singular[matrix.rank]:.4g}",
             f"sampling_share = {matrix.share:.4f}",
             f"ramp_over_range_mv = {over_range(matrix.share) * 1e3:.3f}"]

    outcome = trim(model, matrix, folder, noise_seed)
    production = outcome.production
    deviations = outcome.identification.deviations * 100
    lines += [f"production_samples_per_code = {production.notes['samples_per_code']}",
              f"production_peak_inl_lsb = {production.peak:.4f}",
              f"residual_ratio = {outcome.identification.residual_ratio:.4f}",
              "deviations_pct = " + " ".join(f"{value:+.3f}" for value in deviations),
              "order = " + " ".join(str(segment) for segment in outcome.order),
              f"remap = {outcome.remap:015x}",
              f"confirming_peak_inl_lsb = {outcome.confirming.peak:.4f}",
              f"confirmed = {int(outcome.passed)}"]
    return outcome, "".join(line + "\n" for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m durable_segments.tester",
                                     description="Identify and reassign the segments of a "
                                                 "model converter.")
    parser.add_argument("parameters", help="model parameter file")
    parser.add_argument("--folder", default="build/tester", help="records, pins and model files")
    parser.add_argument("--noise-seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        outcome, text = run(arguments.parameters, arguments.folder, arguments.noise_seed)
    except (OSError, ValueError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    if not outcome.passed:
        print(f"tester: confirming record peaks at {outcome.confirming.peak:.3f} LSB, "
              f"over {PEAK_LIMIT} LSB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
