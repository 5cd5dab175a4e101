# ----------------------------------------------------------------------------
# dac_post.py   split DAC figures from the level file
# ----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

from durable_segments.cli import environment, report
from durable_segments.dac import (NOMINAL_LSB, bit_weights, full_scale_lsb,
                                  sub_weight_lsb, weight_excess_lsb)

LEVEL_NAMES = ("code0", *(f"on_{name}" for name in NOMINAL_LSB), "code15", "code1023", "return")


def read_levels(path):
    levels = {}
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3 or fields[1] != "=":
                raise ValueError(f"{path}:{number}: expected 'name = value', got {line.strip()!r}")
            name, _, text = fields
            if name not in LEVEL_NAMES:
                raise ValueError(f"{path}:{number}: unknown level {name!r}")
            if name in levels:
                raise ValueError(f"{path}:{number}: {name} given twice")
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {text!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is not finite")
            levels[name] = value

    missing = [name for name in LEVEL_NAMES if name not in levels]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return levels


def figures(levels):
    v0, v1, v1023 = levels["code0"], levels["on_sub0"], levels["code1023"]
    lsb = full_scale_lsb(v0, v1, v1023)
    weights = bit_weights(levels)
    lines = [("sub_weight_lsb", sub_weight_lsb(v0, v1, levels["code15"], v1023))]
    lines += [(f"{name}_weight_lsb", weight) for name, weight in weights.items()]
    lines += [
        ("weight_excess_lsb", weight_excess_lsb(weights)),
        ("lsb_mv",            lsb * 1e3),
        ("top_drift_lsb",     (levels["return"] - v0) / lsb),
    ]
    return "".join(f"{name} = {value:.6g}\n" for name, value in lines)


def levels_file():
    return Path(environment("SIGNOFF_DIR")) / "dac_levels.txt"


def main():
    return report("dac_post", lambda: figures(read_levels(levels_file())))


if __name__ == "__main__":
    sys.exit(main())
