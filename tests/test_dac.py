# ----------------------------------------------------------------------------
# test_dac.py   split DAC weights and level file
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from durable_segments.dac import (NOMINAL_LSB, bit_weight_lsb, bit_weights,
                                  sub_weight_lsb, weight_excess_lsb)

ROOT = Path(__file__).resolve().parents[1]
V0   = 0.3
LSB  = 1.2e-3


def level(code, sub_scale=1.0):
    """Top plate for a code, with the sub-DAC (low four bits) scaled."""
    return V0 + LSB * (sub_scale * (code & 15) + (code & ~15))


def plate_levels(weights=None):
    """Levels of the DAC bench for the given weights in LSB (nominal if None).

    Code 1023 is every plate on, so the full-scale step follows the weights.
    """
    weights = dict(NOMINAL_LSB, **(weights or {}))
    lsb = LSB
    levels = {"code0": V0}
    levels.update({f"on_{name}": V0 + lsb * weight for name, weight in weights.items()})
    sub = ("sub3", "sub2", "sub1", "sub0")
    levels["code15"] = V0 + lsb * sum(weights[name] for name in sub)
    levels["code1023"] = V0 + lsb * (sum(weights.values()))
    levels["return"] = V0 + 0.25 * lsb
    return levels


def levels_text(levels):
    return "".join(f"{name} = {value:.12e}\n" for name, value in levels.items())


def post(directory):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, "-m", "durable_segments.dac_post"],
                          cwd=ROOT, capture_output=True, text=True, env=env)


def read_figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_ideal_weights():
    v0, v1, v1023 = level(0), level(1), level(1023)
    assert sub_weight_lsb(v0, v1, level(15), v1023) == pytest.approx(16, abs=1e-9)
    for code in (16, 32, 64):
        assert bit_weight_lsb(v0, level(code), v1, v1023) == pytest.approx(code, abs=1e-9)


def test_double_sub_dac_caught():
    # codes 1 and 15 carry 2 and 30 LSB, code 1023 carries 1038 LSB
    v0, v1, v1023 = level(0, 2), level(1, 2), level(1023, 2)
    weight = sub_weight_lsb(v0, v1, level(15, 2), v1023)
    assert weight == pytest.approx(32 / (1040 / 1024), abs=1e-9)
    assert not 15.7 <= weight <= 16.3


def test_full_scale_not_positive():
    with pytest.raises(ValueError):
        sub_weight_lsb(0.9, 0.9, 0.9, 0.9)


def test_nominal_plates():
    assert len(NOMINAL_LSB) == 21
    assert sum(NOMINAL_LSB.values()) == 1023
    weights = bit_weights(plate_levels())
    assert weights == pytest.approx(NOMINAL_LSB, abs=1e-9)
    assert weight_excess_lsb(weights) == pytest.approx(0, abs=1e-9)


def test_heavy_b5_caught():
    # b5 at 33.5 LSB: code 1023 plus sub0 is 1025.5 LSB, so b5 reads 33.5 x 1024 / 1025.5
    weights = bit_weights(plate_levels({"b5": 33.5}))
    scale = 1024 / 1025.5
    assert weights["b5"] == pytest.approx(33.5 * scale, abs=1e-9)
    assert weights["seg3"] == pytest.approx(64 * scale, abs=1e-9)
    assert weight_excess_lsb(weights) == pytest.approx(33.5 * scale - 32, abs=1e-9)


def test_segment_on_wrong_plate_caught():
    # one unit of seg6 drawn on seg7: 48 and 80 LSB
    weights = bit_weights(plate_levels({"seg6": 48, "seg7": 80}))
    assert weights["seg6"] == pytest.approx(48, abs=1e-9)
    assert weight_excess_lsb(weights) == pytest.approx(16, abs=1e-9)


def test_swapped_sign_caught():
    # a plate that pulls T down by its nominal weight
    weights = bit_weights(plate_levels({"sub2": -4}))
    assert weights["sub2"] < 0
    assert weight_excess_lsb(weights) == pytest.approx(4 + 4 * 1024 / 1016, abs=1e-9)


@pytest.mark.parametrize("first, second", [("seg0", "sub1"), ("sub1", "seg0")])
def test_worst_excess_either_order(first, second):
    # -0.3 and +0.5 LSB in both orders: the larger magnitude wins
    weights = dict(NOMINAL_LSB)
    weights[first] += 0.5
    weights[second] -= 0.3
    assert weight_excess_lsb(weights) == pytest.approx(0.5, abs=1e-12)
    reordered = dict(reversed(list(weights.items())))
    assert weight_excess_lsb(reordered) == pytest.approx(0.5, abs=1e-12)


def test_missing_weight_fails():
    weights = dict(NOMINAL_LSB)
    del weights["seg14"]
    with pytest.raises(ValueError):
        weight_excess_lsb(weights)


def test_nan_weight_fails():
    weights = dict(NOMINAL_LSB, b4=float("nan"))
    with pytest.raises(ValueError):
        weight_excess_lsb(weights)


def test_cli_figures(tmp_path):
    (tmp_path / "dac_levels.txt").write_text(levels_text(plate_levels({"seg9": 64.5})))
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    figures = read_figures(run.stdout)
    scale = 1024 / 1024.5
    expected = {f"{name}_weight_lsb": weight * scale for name, weight in NOMINAL_LSB.items()}
    expected["seg9_weight_lsb"] = 64.5 * scale
    expected.update({"sub_weight_lsb": 16 * scale, "weight_excess_lsb": 64.5 * scale - 64,
                     "lsb_mv": 1.2 / scale, "top_drift_lsb": 0.25 * scale})
    assert figures == pytest.approx(expected, rel=1e-5)


# ----------------------------------------------------------------------------
# Level file that cannot be used
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("edit", [
    lambda text: "\n".join(line for line in text.splitlines() if "code15" not in line),
    lambda text: "\n".join(line for line in text.splitlines() if "on_seg11 " not in line),
    lambda text: re.sub(r"on_b5 = (\S+)", r"on_b5 = x\1", text),
    lambda text: re.sub(r"on_b4 = \S+", "on_b4 = nan", text),
    lambda text: re.sub(r"on_sub1 = \S+", "on_sub1 = inf", text),
    lambda text: text + "on_sub0 = 0.3\n",
    lambda text: text + "on_seg15 = 0.3\n",
    lambda text: text.replace("code1023 = ", "code1023 "),
    lambda text: text[: len(text) // 2],
    lambda text: None,
])
def test_cli_bad_levels(tmp_path, edit):
    text = edit(levels_text(plate_levels()))
    if text is not None:
        (tmp_path / "dac_levels.txt").write_text(text)
    run = post(tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "dac_post:" in run.stderr


def test_cli_all_plates_equal_fails(tmp_path):
    levels = {name: V0 for name in plate_levels()}
    (tmp_path / "dac_levels.txt").write_text(levels_text(levels))
    run = post(tmp_path)
    assert run.returncode == 1
    assert "not positive" in run.stderr
