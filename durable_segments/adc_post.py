# ----------------------------------------------------------------------------
# adc_post.py   whole-ADC figures from the conversion wave
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from durable_segments.cli import report
from durable_segments.measure import measure_file


def options(argv):
    values = {}
    arguments = list(argv)
    while arguments:
        flag = arguments.pop(0)
        if flag not in ("--wave", "--vdd") or not arguments:
            raise ValueError(f"usage: adc_post [--wave PATH] [--vdd V], got {flag!r}")
        values[flag[2:]] = arguments.pop(0)

    # signoff environment
    if "wave" not in values:
        if not os.environ.get("SIGNOFF_DIR"):
            raise ValueError("SIGNOFF_DIR is not set and no --wave was given")
        values["wave"] = Path(os.environ["SIGNOFF_DIR"]) / "adc_wave.txt"
    if "vdd" not in values:
        if not os.environ.get("SIGNOFF_VDD"):
            raise ValueError("SIGNOFF_VDD is not set and no --vdd was given")
        values["vdd"] = os.environ["SIGNOFF_VDD"]

    vdd = float(values["vdd"])
    if not vdd > 0:
        raise ValueError(f"vdd {values['vdd']} is not a positive voltage")
    return Path(values["wave"]), vdd


def figures(result):
    low, high = result.ends
    lines = [("code_error_lsb", f"{result.code_error_lsb:.6g}")]
    lines += [(f"code_{index}", str(code)) for index, code in enumerate(result.codes)]
    lines += [
        ("refined_low_lsb",        f"{result.refined[0]:.6g}"),
        ("refined_high_lsb",       f"{result.refined[-1]:.6g}"),
        ("threshold_low_mv",       f"{low.theta * 1e3:.6g}"),
        ("threshold_high_mv",      f"{high.theta * 1e3:.6g}"),
        ("code_error_at_low_lsb",  f"{low.largest:.6g}"),
        ("code_error_at_high_lsb", f"{high.largest:.6g}"),
        ("tolerance_lsb",          f"{result.tolerance:.6g}"),
        ("lsb_t_uv",               f"{result.lsb_t * 1e6:.6g}"),
        ("worst_input",            str(result.worst)),
    ]
    return "".join(f"{name} = {value}\n" for name, value in lines)


def main(argv):
    def produce():
        wave, vdd = options(argv)
        return figures(measure_file(wave, vdd))
    return report("adc_post", produce)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
