# ----------------------------------------------------------------------------
# make_plots.py   main curves of the datasheet
# ----------------------------------------------------------------------------
# Writes doc/inl.png, doc/spectrum.png, doc/transfer.png and
# doc/comparator_delay.png. The model curves use the parameters that block
# simulations gave at tt (tests/cases/parameters_tt.txt); the code errors come
# from the waves of a whole sign-off run (build/signoff/adc).

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from durable_segments.block_parameters import read                        # noqa: E402
from durable_segments.calibration import SEED, draw, sine_inputs           # noqa: E402
from durable_segments.measure import measure_file                          # noqa: E402
from durable_segments.model import Model, Setting                          # noqa: E402
from durable_segments.tester import convert, sensitivity, static_record, trim  # noqa: E402

DOC        = ROOT / "doc"
PARAMETERS = ROOT / "tests" / "cases" / "parameters_tt.txt"
DELAYS     = ROOT / "tables" / "delay_comparator.csv"
CORNERS    = {"tt": 1.8, "ss_cold": 1.7, "ff_hot": 1.9}
DRAW       = 0          # calibration draw shown in the INL plot
SIZE       = (6.0, 3.2)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=110)
    plt.close(figure)
    print(f"wrote doc/{name}")


# ----------------------------------------------------------------------------
# INL before and after reassignment, and the spectrum after it
# ----------------------------------------------------------------------------

def model_curves(folder):
    parameters = read(PARAMETERS)
    drawn = draw(parameters, np.random.default_rng([SEED, DRAW]))
    model = Model(drawn, folder / "draw")
    matrix = sensitivity(parameters, folder / "sensitivity")
    before = static_record(model, Setting())
    outcome = trim(model, matrix, folder / "draw", noise_seed=(SEED * 1000 + DRAW) * 10 + 1)
    after = static_record(model, Setting(remap=outcome.remap))

    figure, axes = plt.subplots(figsize=SIZE)
    codes = np.arange(before.inl.size)
    axes.plot(codes, before.inl, lw=0.8, label=f"before (peak {before.peak:.2f} LSB)")
    axes.plot(codes, after.inl, lw=0.8, label=f"after reassignment (peak {after.peak:.2f} LSB)")
    axes.set(xlabel="code", ylabel="INL (LSB)", xlim=(0, 1023),
             title=f"Static INL, model at tt, draw {DRAW} at 1% unit sigma")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "inl.png")

    _, codes, _ = convert(model, sine_inputs(model.lsb),
                          Setting(remap=outcome.remap, noise_seed=(SEED * 1000 + DRAW) * 10 + 3))
    frequency, power = signal.periodogram(np.asarray(codes, float), window="boxcar",
                                          scaling="spectrum")
    power_db = 10 * np.log10(np.maximum(power, 1e-12) / power.max())
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency * 50, power_db, lw=0.7)
    axes.set(xlabel="frequency (kHz) at 50 kS/s", ylabel="dB from the carrier", ylim=(-120, 5),
             title="Spectrum after reassignment, model at tt, noise estimated")
    axes.grid(alpha=0.3)
    save(figure, "spectrum.png")


# ----------------------------------------------------------------------------
# Code error at the nine inputs on transistors
# ----------------------------------------------------------------------------

def code_error_curves(run):
    figure, (transfer, error) = plt.subplots(2, 1, figsize=(6.0, 5.0), sharex=True)
    styles = {"tt": ("o", "-"), "ss_cold": ("s", "--"), "ff_hot": ("^", ":")}
    for corner, vdd in CORNERS.items():
        wave = run / "spec" / "adc" / corner / "adc_wave.txt"
        result = measure_file(wave, vdd)
        vin = np.array([conversion.vin for conversion in result.conversions])
        marker, line = styles[corner]
        transfer.plot(vin, result.codes, marker=marker, ls=line, ms=4, lw=0.8, label=corner)
        error.plot(vin, result.errors, marker=marker, ls=line, ms=4, lw=0.8,
                   label=f"{corner} (largest {result.code_error_lsb:.2f} LSB)")
    transfer.set(ylabel="output code", title="Nine DC inputs on transistors, extracted array")
    transfer.grid(alpha=0.3)
    transfer.legend(fontsize=8)
    for limit in (1.0, -1.0):
        error.axhline(limit, color="gray", lw=0.6, ls="--")
    error.set(xlabel="input (V)", ylabel="code error (LSB)", ylim=(-1.7, 1.2))
    error.grid(alpha=0.3)
    error.legend(fontsize=8, ncol=3, loc="lower center")
    save(figure, "transfer.png")


# ----------------------------------------------------------------------------
# Comparator decision time against overdrive
# ----------------------------------------------------------------------------

def delay_curves():
    rows = [row for row in csv.DictReader(line for line in DELAYS.open() if not line.startswith("#"))]
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for polarity, style in (("positive", "-"), ("negative", "--")):
            points = sorted((float(row["overdrive_mv"]), float(row["decision_ns"]))
                            for row in rows
                            if row["corner"] == corner and row["polarity"] == polarity
                            and float(row["decision_ns"]) < 1e5)
            if points:
                overdrive, delay = zip(*points)
                axes.semilogx(overdrive, delay, style, marker="o", ms=3, lw=0.8,
                              label=f"{corner}, {polarity}")
    axes.axhline(50, color="gray", lw=0.6, ls="--")
    axes.set(xlabel="overdrive (mV)", ylabel="clock to SR output (ns)",
             title="Comparator decision time, schematic blocks")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    save(figure, "comparator_delay.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Main curves of the datasheet")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "adc"),
                        help="folder of a whole signoff run of signoff/adc.toml")
    parser.add_argument("--folder", default=str(ROOT / "build" / "plots"))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    model_curves(folder)
    code_error_curves(Path(arguments.run))
    delay_curves()
    return 0


if __name__ == "__main__":
    sys.exit(main())
