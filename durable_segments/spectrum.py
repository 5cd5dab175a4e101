# ----------------------------------------------------------------------------
# spectrum.py   SNDR of the transistor converter from a held sine
# ----------------------------------------------------------------------------

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from durable_segments import block_parameters, spice
from durable_segments.calibration import SINE_LEVEL, sine_inputs, sndr_db
from durable_segments.cli import environment, report
from durable_segments.inl import CODES
from durable_segments.measure import WAVE_NAMES, conversions
from durable_segments.wavefile import read_wave

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "spectrum.sp"

SAMPLES  = 128
CYCLES   = 13       # prime, so every sample falls on its own phase
RUNS     = 8        # one ngspice thread each
PER_RUN  = SAMPLES // RUNS
SEED     = 7

# clock schedule of benches/converter.sp and the logic
CYCLE       = 1.25e-6
FIRST_CYCLE = 3.0e-6        # rising edge of cycle 0 of the first frame
FRAME       = 16            # cycles
TRACK_END   = 16.85e-6      # first input step, 100 ns after the first code
STEP        = 0.1e-6
DECISIONS   = range(1, 11)  # cycles whose rising edge starts a decision

VIN_LINE = re.compile(r"^vin\s+vin_s\s+0\s+\{0\.5\*vref\}\s*$", re.M)
VCM_LINE = re.compile(r"^vcm\s+vcm_s\s+0\s+\{vcm\}\s*$", re.M)


class BenchError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def pwl(points):
    """A PWL of the points, four to a continuation line."""
    pairs = [f"{time:.9g} {value:.9g}" for time, value in points]
    lines = ["  ".join(pairs[start:start + 4]) for start in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def input_source(levels):
    """Held levels, each stepping in at the start of its frame's tracking."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        start = TRACK_END + (index - 1) * FRAME * CYCLE
        points += [(start, levels[index - 1]), (start + STEP, levels[index])]
    return f"vin     vin_s   0       {pwl(points)}"


def noise_source(vcm, sigma, frames, rng):
    """vcm with one fresh noise value for each decision of every frame.

    A value steps in at the falling clock edge before its decision, 625 ns
    ahead, which the comparator's 18 ns input network has long settled, and
    the source returns to vcm at the falling edge of cycle 10, so that the
    reset switch samples T onto a quiet vcm in tracking."""
    points = [(0.0, vcm)]
    for frame in range(frames):
        for cycle in DECISIONS:
            edge = FIRST_CYCLE + (frame * FRAME + cycle - 1) * CYCLE + CYCLE / 2
            value = vcm + sigma * rng.standard_normal()
            points += [(edge, points[-1][1]), (edge + 1e-9, value)]
        edge = FIRST_CYCLE + (frame * FRAME + DECISIONS[-1]) * CYCLE + CYCLE / 2
        points += [(edge, points[-1][1]), (edge + 1e-9, vcm)]
    return f"vcm     vcm_s   0       {pwl(points)}"


def run_deck(text, levels, vcm, sigma, rng):
    text, found_vin = VIN_LINE.subn(input_source(levels), text)
    text, found_vcm = VCM_LINE.subn(noise_source(vcm, sigma, len(levels), rng), text)
    if found_vin != 1 or found_vcm != 1:
        raise BenchError(f"{DECK}: found {found_vin} vin and {found_vcm} vcm lines, not one each")
    return text


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def comparator_noise(folder, header, netlist, pdk_root):
    """Input-referred rms noise in V, the .noise estimate at this corner."""
    text = block_parameters.deck("noise", header, netlist, pdk_root)
    return block_parameters.run(folder, "noise", text)["noise_uv"] * 1e-6


def convert(folder, name, text, vdd, expected):
    spice.run(folder, name, text)
    wave = read_wave(folder / "adc_wave.txt", WAVE_NAMES)
    return [record.code for record in conversions(wave, vdd, expected)]


def produce():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    pdk_root = environment("PDK_ROOT")
    vdd = float(environment("SIGNOFF_VDD"))
    vref = float(environment("SIGNOFF_VREF"))
    vcm = float(environment("SIGNOFF_VCM"))

    sigma = comparator_noise(folder / "noise", header, netlist, pdk_root)
    levels = sine_inputs(vref / CODES, SAMPLES, CYCLES, SINE_LEVEL)
    rng = np.random.default_rng(SEED)
    text = spice.deck(DECK, header, netlist, pdk_root)
    decks = [run_deck(text, levels[run * PER_RUN:(run + 1) * PER_RUN], vcm, sigma, rng)
             for run in range(RUNS)]

    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        futures = [pool.submit(convert, folder / f"run{run}", "spectrum_run", deck, vdd, PER_RUN)
                   for run, deck in enumerate(decks)]
        codes = [code for future in futures for code in future.result()]

    (folder / "spectrum_codes.txt").write_text("".join(f"{code}\n" for code in codes))
    sndr = sndr_db(codes, CYCLES)
    times = os.times()
    figures = {
        "conversions":         len(codes),
        "noise_source_uv":     sigma * 1e6,
        "sndr_db":             sndr,
        "enob_bits":           (sndr - 1.76) / 6.02,
        "ngspice_cpu_s":       times.children_user + times.children_system,
    }
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def main():
    return report("spectrum", produce)


if __name__ == "__main__":
    sys.exit(main())
