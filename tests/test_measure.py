# ----------------------------------------------------------------------------
# test_measure.py   whole-ADC measurement on synthetic SAR waves
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from durable_segments.measure import (MeasurementError, WindowError, WAVE_NAMES,
                                      code_error, measure_file)
from durable_segments.wavefile import read_wave

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
VDD    = 1.8
VCM    = 0.9
VREF   = 1.2
LSB_T  = 1.1e-3
THETA  = 2e-3
PERIOD = 1.25e-6
EDGE   = 1e-9

# ideal line, 0.5 LSB above each code
LINE = [51.5 + 115 * index for index in range(9)]


# ----------------------------------------------------------------------------
# Synthetic SAR wave
# ----------------------------------------------------------------------------

class Trace:
    def __init__(self, value):
        self.points = [(0.0, value)]

    def step(self, time, value):
        self.points += [(time, self.points[-1][1]), (time + EDGE, value)]


def write_wave(path, inputs, flip=None, comparator_follows=False, residue_shift=(None, 0.0)):
    """Ideal SAR over frames of 16 cycles; flip=(input, bit) inverts one decision.

    The logic takes the inverted decision while comp shows the true one,
    unless comparator_follows is set. residue_shift=(input, LSB) moves one
    end-of-conversion residue, as drift of T would.
    """
    traces = {name: Trace(0.0) for name in WAVE_NAMES}
    traces["vcm"] = Trace(VCM)
    traces["top"] = Trace(VCM)
    traces["vin"] = Trace(VREF * 0.05)

    for index, x in enumerate(inputs):
        start = 1e-6 + index * 16 * PERIOD
        vin = VREF * (0.05 + 0.1125 * index)
        if index:
            traces["vin"].step(start - 2.5e-6, vin)
        traces["track"].step(start, VDD)
        traces["track"].step(start + PERIOD, 0)
        traces["top"].step(start, VCM)

        # decisions, MSB first
        code, settle = 0, start + PERIOD - 200e-9
        for bit in range(9, -1, -1):
            cycle = start + (10 - bit) * PERIOD
            trial = code | 1 << bit
            difference = LSB_T * (trial - x) + THETA
            traces["top"].step(settle, VCM + difference)
            truth = difference > THETA
            decision = truth != (flip == (index, bit))
            shown = decision if comparator_follows else truth
            traces["comp_clk"].step(cycle + 20e-9, VDD)
            traces["comp_clk"].step(cycle + PERIOD / 2, 0)
            traces["comp"].step(cycle + 40e-9, VDD if shown else 0)
            traces["comp"].step(cycle + PERIOD / 2 + 20e-9, 0)
            code = trial & ~(1 << bit) if decision else trial
            settle = cycle + PERIOD / 2 + 100e-9
        drift = residue_shift[1] if residue_shift[0] == index else 0.0
        traces["top"].step(settle, VCM + LSB_T * (code - x + drift) + THETA)

        # result
        valid = start + 11 * PERIOD
        for bit in range(10):
            traces[f"code{bit}"].step(valid - 50e-9, VDD * (code >> bit & 1))
        traces["valid"].step(valid, VDD)
        traces["valid"].step(valid + PERIOD, 0)

    end = 1e-6 + len(inputs) * 16 * PERIOD + 1e-6
    time = np.unique([point[0] for trace in traces.values() for point in trace.points] + [end])
    columns = []
    for name in WAVE_NAMES:
        points = np.array(traces[name].points + [(end, traces[name].points[-1][1])])
        columns += [time, np.interp(time, points[:, 0], points[:, 1])]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def post(*arguments, **settings):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(settings)
    return subprocess.run([sys.executable, "-m", "durable_segments.adc_post", *arguments],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def shifted(index, amount):
    inputs = list(LINE)
    inputs[index] += amount
    return inputs


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_known_answer(tmp_path):
    # Input 4 moved up 0.7 LSB lands 0.2 LSB above code 512, a true error of
    # 1.00 LSB. Input 2 sits exactly on code 281, so a trial meets the
    # threshold and the bracket runs from theta to theta + 0.5 LSB. At the low
    # end every refined value is exact.
    inputs = shifted(4, 0.7)
    inputs[2] -= 0.5
    result = measure_file(write_wave(tmp_path / "adc_wave.txt", inputs), VDD)
    assert result.code_error_lsb == pytest.approx(1.00, abs=1e-6)
    assert result.worst == 4
    assert result.theta == pytest.approx(THETA, abs=1e-9)
    assert result.bracket[1] == pytest.approx(THETA + 0.5 * LSB_T, abs=1e-9)
    assert result.ends[1].largest == pytest.approx(0.5, abs=1e-6)
    assert result.errors[2] == pytest.approx(0.0, abs=1e-6)
    assert list(result.codes) == [51 + 115 * index + (index == 4) for index in range(9)]
    assert result.lsb_t == pytest.approx(LSB_T, rel=1e-9)
    assert result.refined[0] == pytest.approx(51.5, abs=1e-6)
    assert result.refined[-1] == pytest.approx(971.5, abs=1e-6)


def test_bracket_bounds_error(tmp_path):
    # Without a trial on the threshold the bracket runs from -0.2 to +0.5 LSB
    # about it. The middle would print 0.85 for the true 1.00; the low end
    # prints 1.20, the high end 0.50, and the larger is kept.
    result = measure_file(write_wave(tmp_path / "adc_wave.txt", shifted(4, 0.7)), VDD)
    low, high = result.ends
    assert low.largest == pytest.approx(1.20, abs=1e-6)
    assert high.largest == pytest.approx(0.50, abs=1e-6)
    assert result.code_error_lsb == pytest.approx(1.20, abs=1e-6)
    assert result.theta == pytest.approx(THETA - 0.2 * LSB_T, abs=1e-9)
    assert result.tolerance == pytest.approx(0.35, abs=1e-6)
    assert result.worst == 4


def narrow_bracket():
    # Inputs 0.01 LSB either side of a code make a bracket 0.02 LSB wide.
    inputs = list(LINE)
    inputs[3] = 397.01
    inputs[5] = 626.99
    return inputs


@pytest.mark.parametrize("shift", [0.03, -0.03])
def test_residue_near_window_passes(tmp_path, shift):
    # The half bracket is 0.01 LSB, and the residue of input 6 lies 0.03 LSB
    # beyond it, above for a positive shift and below for a negative one.
    inputs = narrow_bracket()
    inputs[6] = 741.0 + 0.01 if shift > 0 else 742.0 - 0.01
    drift = 0.05 if shift > 0 else -0.05
    path = write_wave(tmp_path / "adc_wave.txt", inputs, residue_shift=(6, drift))
    result = measure_file(path, VDD)
    assert result.tolerance == pytest.approx(0.25, abs=1e-9)
    assert (result.bracket[1] - result.bracket[0]) / LSB_T == pytest.approx(0.02, abs=1e-6)
    rho = (result.conversions[6].residue - sum(result.bracket) / 2) / LSB_T
    assert abs(rho - (0.04 if shift > 0 else -1.04)) < 1e-6


def test_cli_figures(tmp_path):
    write_wave(tmp_path / "adc_wave.txt", shifted(4, 0.7))
    run = post(SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["code_error_lsb"]) == pytest.approx(1.20, abs=1e-5)
    assert float(figures["code_error_at_low_lsb"]) == pytest.approx(1.20, abs=1e-5)
    assert float(figures["code_error_at_high_lsb"]) == pytest.approx(0.50, abs=1e-5)
    assert float(figures["threshold_high_mv"]) - float(figures["threshold_low_mv"]) == \
        pytest.approx(0.7 * LSB_T * 1e3, abs=1e-6)
    assert figures["code_4"] == "512"
    assert figures["worst_input"] == "4"
    assert float(figures["lsb_t_uv"]) == pytest.approx(LSB_T * 1e6, rel=1e-5)
    assert len(figures) == 19


def test_cli_needs_environment():
    run = post()
    assert run.returncode == 1 and run.stdout == ""


# ----------------------------------------------------------------------------
# Worst input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, last, worst", [(0.6, -0.3, 2), (0.3, -0.6, 6)])
def test_worst_pick(first, last, worst):
    # 10 LSB per 0.1 V; moving an input by a millivolt moves its error 0.1 LSB
    vin = np.arange(9) * 0.1
    refined = 10.0 * np.arange(9) + 0.5
    codes = 10 * np.arange(9)
    vin[2] += first * 0.01
    vin[6] += last * 0.01
    errors, largest, index = code_error(vin, refined, codes)
    assert index == worst
    assert largest == pytest.approx(0.6, abs=1e-9)


# ----------------------------------------------------------------------------
# Checks that cannot run
# ----------------------------------------------------------------------------

def short_line(path):
    lines = write_wave(path, LINE).read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    return path


def not_finite(path):
    lines = write_wave(path, LINE).read_text().splitlines()
    fields = lines[20].split()
    fields[5] = "nan"
    lines[20] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("make, error, message", [
    (lambda path: path, FileNotFoundError, "No such file"),
    (lambda path: CASES / "garbled_wave.txt", ValueError, "not a number"),
    (short_line, ValueError, "33 fields"),
    (not_finite, ValueError, "not finite"),
    (lambda path: write_wave(path, LINE[:8]), MeasurementError, "8 valid rising edges"),
    (lambda path: write_wave(path, LINE, flip=(0, 9), comparator_follows=True),
     MeasurementError, "decisions inconsistent"),
])
def test_broken_wave(tmp_path, make, error, message):
    path = make(tmp_path / "adc_wave.txt")
    with pytest.raises(error, match=message):
        measure_file(path, VDD)
    run = post("--wave", str(path), "--vdd", str(VDD))
    assert run.returncode == 1
    assert run.stdout == ""
    assert "adc_post:" in run.stderr


def test_reader_columns(tmp_path):
    wave = read_wave(write_wave(tmp_path / "adc_wave.txt", LINE), WAVE_NAMES)
    assert set(wave) == {"time", *WAVE_NAMES}
    assert np.all(np.diff(wave["time"]) > 0)
    assert wave["vcm"] == pytest.approx(VCM)


# ----------------------------------------------------------------------------
# Wrong decision
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("inputs", [LINE, narrow_bracket()])
def test_planted_wrong_decision(tmp_path, inputs):
    path = write_wave(tmp_path / "adc_wave.txt", inputs, flip=(4, 5))
    with pytest.raises(WindowError, match="conversion 4"):
        measure_file(path, VDD)
    run = post("--wave", str(path), "--vdd", str(VDD))
    assert run.returncode == 1
    assert "code_error_lsb" not in run.stdout
    assert "conversion 4" in run.stderr
