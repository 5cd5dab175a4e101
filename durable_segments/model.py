# ----------------------------------------------------------------------------
# model.py   runs of the real-number model built by Verilator
# ----------------------------------------------------------------------------

import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from durable_segments.measure import Conversion

ROOT   = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "adc_model"
BITS   = 10
CODES  = 1024
IDEAL_CODES = 1008        # ideal code per vref: only the main array samples


class ModelError(ValueError):
    pass


@dataclass
class Setting:
    test_mode: bool = False
    remap: int = 0              # fifteen 4-bit pins, segment j at bits 4j+3:4j
    noise_seed: int = None      # None: comparator noise off


@dataclass
class Output:
    remap: int                  # pins as the model read them
    remap_error: bool
    lines: list


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_parameters(path, parameters):
    lines = []
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is {value}, not finite")
        lines.append(f"{name} = {value:.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

class Model:
    def __init__(self, parameters, folder, binary=BINARY):
        self.parameters = dict(parameters)
        self.folder = Path(folder)
        self.binary = Path(binary)
        if not self.binary.is_file():
            raise ModelError(f"{self.binary} is not built (make model)")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.path = self.folder / "model_parameters.txt"
        write_parameters(self.path, self.parameters)

    @property
    def vref(self):
        return self.parameters["vref"]

    @property
    def lsb(self):
        """Ideal input step of one code."""
        return self.vref / IDEAL_CODES

    def run(self, words, setting, stdin=""):
        arguments = [str(self.binary), f"+parameters={self.path}",
                     f"+test_mode={int(bool(setting.test_mode))}",
                     f"+remap={setting.remap:015x}"]
        if setting.noise_seed is not None:
            arguments += ["+noise=1", f"+noise_seed={int(setting.noise_seed)}"]
        run = subprocess.run(arguments + list(words), input=stdin, capture_output=True,
                             text=True)
        if run.returncode != 0:
            raise ModelError(f"model exited with {run.returncode}: {run.stderr.strip()}")

        lines = run.stdout.splitlines()
        if not lines or not lines[0].startswith("pins "):
            raise ModelError("model printed no pins line")
        fields = lines[0].split()
        if len(fields) != 4 or fields[2] != "remap_error":
            raise ModelError(f"garbled pins line: {lines[0]!r}")
        return Output(int(fields[1], 16), fields[3] == "1", lines[1:])

    # ------------------------------------------------------------------------
    # Conversions
    # ------------------------------------------------------------------------

    def convert(self, inputs, setting=Setting()):
        inputs = [float(value) for value in inputs]
        output = self.run(["convert"], setting, "".join(f"{value:.12g}\n" for value in inputs))
        conversions = []
        for line in output.lines:
            fields = line.split()
            if fields[0] != "conversion" or len(fields) != 4 + 2 * BITS:
                raise ModelError(f"garbled conversion line: {line!r}")
            conversions.append(Conversion(
                vin=float(fields[1]),
                code=int(fields[2]),
                residue=float(fields[3]),
                trials=np.array([float(value) for value in fields[4:4 + BITS]]),
                decisions=np.array([value == "1" for value in fields[4 + BITS:]])))
        if len(conversions) != len(inputs):
            raise ModelError(f"{len(conversions)} conversions for {len(inputs)} inputs")
        return output, conversions

    def codes(self, inputs, setting=Setting()):
        return np.array([conversion.code for conversion in self.convert(inputs, setting)[1]])

    def histogram(self, start, stop, count, setting=Setting()):
        output = self.run(["ramp", repr(float(start)), repr(float(stop)), str(int(count))], setting)
        if len(output.lines) != 1 or not output.lines[0].startswith("histogram "):
            raise ModelError("model printed no histogram")
        counts = np.array([int(value) for value in output.lines[0].split()[1:]])
        if counts.size != CODES or counts.sum() != count:
            raise ModelError(f"histogram of {counts.size} codes and {counts.sum()} hits, "
                             f"expected {CODES} and {count}")
        return output, counts

    # ------------------------------------------------------------------------
    # Transition levels with the noise off
    # ------------------------------------------------------------------------

    def transitions(self, setting=Setting(), span=16, steps=24):
        """Input at which each code 1 to 1023 is first reached, by bisection
        of all codes at once from the ideal level +-span codes."""
        if setting.noise_seed is not None:
            raise ModelError("transition levels need the comparator noise off")
        target = np.arange(1, CODES)
        low = (target - span) * self.lsb
        high = (target + span) * self.lsb
        if (self.codes(low, setting) >= target).any() or (self.codes(high, setting) < target).any():
            raise ModelError(f"a transition lies more than {span} codes from its ideal level")
        for _ in range(steps):
            middle = (low + high) / 2
            above = self.codes(middle, setting) >= target
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return (low + high) / 2
