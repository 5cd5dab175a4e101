# ----------------------------------------------------------------------------
# inl.py   INL records from ramps and transition levels
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

CODES       = 1024
SEGMENTS    = 15
TITLE       = "# durable-segments INL record"
COLUMNS     = "code,inl_lsb"
ENDPOINT    = 1e-6      # LSB, largest INL accepted at codes 0, 1 and 1023
MIN_SAMPLES = 32        # ramp conversions per code of a production record

# ramp over-range
# The trip point is measured at T, which follows the input by the sampling
# array's share of T's capacitance, so the mean and four sigma of the
# comparator_offset row's limit are divided by that share. The share comes
# from the model's capacitances where they are at hand. The mean is the
# comparator bench's trip point at tt (0.65 mV), the larger of the two that
# the benches measure at T (the parameter deck's is 0.19 mV).
TRIP_MEAN      = 0.65e-3        # V at T, mean trip point at tt
OFFSET_SIGMA   = 2.5e-3         # V at T, comparator_offset row's limit
OFFSET_SIGMAS  = 4
SAMPLING_SHARE = 2182 / 2731    # fF, main array of all of T at tt


class RecordError(ValueError):
    pass


@dataclass
class Record:
    inl: np.ndarray                 # LSB, codes 0 to 1023
    test_mode: bool
    pins: tuple                     # fifteen remap pins, segment 0 first
    notes: dict = field(default_factory=dict)

    @property
    def peak(self):
        return float(np.abs(self.inl).max())


# ----------------------------------------------------------------------------
# INL
# ----------------------------------------------------------------------------
# The endpoint line runs through the transition levels of codes 1 and 1023.
# Code 0 has no transition level and is recorded as zero.

def inl_from_levels(levels):
    """INL of codes 0 to 1023 from the transition levels of codes 1 to 1023."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,):
        raise RecordError(f"{levels.size} transition levels, expected {CODES - 1}")
    if not np.isfinite(levels).all():
        raise RecordError("a transition level is not finite")
    span = levels[-1] - levels[0]
    if not span > 0:
        raise RecordError("the transition of code 1023 is not above that of code 1")
    inl = np.zeros(CODES)
    inl[1:] = (levels - levels[0]) / (span / (CODES - 2)) - np.arange(CODES - 1)
    inl[[1, -1]] = 0.0
    return inl


def over_range(share=SAMPLING_SHARE):
    """Input beyond each end of the range that a production ramp covers."""
    if not 0 < share <= 1:
        raise RecordError(f"sampling share {share} is not within 0 to 1")
    return (TRIP_MEAN + OFFSET_SIGMAS * OFFSET_SIGMA) / share


def ramp(lsb, share=SAMPLING_SHARE, samples=MIN_SAMPLES):
    """Start, stop and conversion count of a production ramp."""
    start = -over_range(share)
    stop = CODES * lsb + over_range(share)
    return start, stop, math.ceil(samples * (stop - start) / lsb) + 1


def levels_from_histogram(counts, start, stop, conversions):
    """Transition levels from the code histogram of a linear ramp."""
    counts = np.asarray(counts)
    if counts.shape != (CODES,) or counts.sum() != conversions:
        raise RecordError(f"histogram of {counts.size} codes and {counts.sum()} hits, "
                          f"expected {CODES} and {conversions}")

    # An end code that the ramp never reached has no transition to measure
    for code in (0, CODES - 1):
        if counts[code] == 0:
            raise RecordError(f"the ramp from {start:.4g} V to {stop:.4g} V never reached "
                              f"code {code}")

    step = (stop - start) / (conversions - 1)
    below = np.cumsum(counts)[:-1]
    return start + (below - 0.5) * step


def inl_from_histogram(counts, start, stop, conversions):
    return inl_from_levels(levels_from_histogram(counts, start, stop, conversions))


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def check_pins(pins):
    pins = tuple(pins)
    if len(pins) != SEGMENTS or any(not 0 <= pin <= 15 for pin in pins):
        raise RecordError(f"pins {pins} are not fifteen 4-bit values")
    return pins


def check_inl(inl):
    inl = np.asarray(inl, dtype=float)
    if inl.shape != (CODES,):
        raise RecordError(f"{inl.size} INL values, expected {CODES}")
    bad = np.flatnonzero(~np.isfinite(inl))
    if bad.size:
        raise RecordError(f"INL of code {bad[0]} is {inl[bad[0]]}")
    for code in (0, 1, CODES - 1):
        if abs(inl[code]) > ENDPOINT:
            raise RecordError(f"INL of endpoint code {code} is {inl[code]:.6g} LSB, not zero")
    return inl


# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------

def write_record(path, record):
    inl = check_inl(record.inl)
    pins = check_pins(record.pins)
    lines = [TITLE,
             f"# test_mode = {int(bool(record.test_mode))}",
             "# pins = " + " ".join(str(pin) for pin in pins)]
    for name, value in record.notes.items():
        lines.append(f"# {name} = {value}")
    lines.append(COLUMNS)
    lines += [f"{code},{value:.6f}" for code, value in enumerate(inl)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_record(path, test_mode=None):
    """Read a record, refusing anything incomplete or out of place. With
    test_mode given, a record taken in the other mode is refused too."""
    path = Path(path)
    text = path.read_text()
    if not text.endswith("\n"):
        raise RecordError(f"{path}: truncated, the last line has no end")
    lines = text.split("\n")[:-1]

    # header
    if not lines or lines[0] != TITLE:
        raise RecordError(f"{path}: no header, the first line is not {TITLE!r}")
    header = {}
    number = 1
    while number < len(lines) and lines[number].startswith("#"):
        key, equals, value = lines[number][1:].partition("=")
        if not equals:
            raise RecordError(f"{path}:{number + 1}: header line is not '# name = value'")
        if key.strip() in header:
            raise RecordError(f"{path}:{number + 1}: {key.strip()} given twice in the header")
        header[key.strip()] = value.strip()
        number += 1
    for key in ("test_mode", "pins"):
        if key not in header:
            raise RecordError(f"{path}: header has no {key}")
    if header["test_mode"] not in ("0", "1"):
        raise RecordError(f"{path}: test_mode is {header['test_mode']!r}, not 0 or 1")
    try:
        pins = check_pins(int(pin) for pin in header["pins"].split())
    except ValueError as error:
        raise RecordError(f"{path}: pins {header['pins']!r}: {error}") from None
    if "samples_per_code" in header:
        try:
            samples = float(header["samples_per_code"])
        except ValueError:
            samples = math.nan
        if not samples >= MIN_SAMPLES:
            raise RecordError(f"{path}: {header['samples_per_code']} samples per code, "
                              f"fewer than {MIN_SAMPLES}")
    mode = header.pop("test_mode") == "1"
    header.pop("pins")
    if test_mode is not None and mode != test_mode:
        wanted = "test" if test_mode else "normal"
        taken = "test" if mode else "normal"
        raise RecordError(f"{path}: record taken in {taken} mode, {wanted} mode needed")

    # rows
    if number >= len(lines) or lines[number] != COLUMNS:
        raise RecordError(f"{path}:{number + 1}: expected the column line {COLUMNS!r}")
    inl = np.full(CODES, np.nan)
    seen = np.zeros(CODES, dtype=bool)
    for number, line in enumerate(lines[number + 1:], start=number + 2):
        fields = line.split(",")
        try:
            if len(fields) != 2:
                raise ValueError
            code, value = int(fields[0]), float(fields[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: garbled row {line!r}") from None
        if not 0 <= code < CODES:
            raise RecordError(f"{path}:{number}: code {code} out of range")
        if seen[code]:
            raise RecordError(f"{path}:{number}: code {code} given twice")
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: INL of code {code} is {value}")
        seen[code] = True
        inl[code] = value
    missing = np.flatnonzero(~seen)
    if missing.size:
        raise RecordError(f"{path}: {missing.size} codes missing, the first is {missing[0]}")
    try:
        check_inl(inl)
    except RecordError as error:
        raise RecordError(f"{path}: {error}") from None
    return Record(inl, mode, pins, header)
