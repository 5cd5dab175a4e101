# ----------------------------------------------------------------------------
# power_bench.py   converter power at 50 kS/s
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from durable_segments import spice
from durable_segments.cli import environment, report
from durable_segments.flow_reports import logic_power_uw

ROOT   = Path(__file__).resolve().parents[1]
DECK   = ROOT / "benches" / "power.sp"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
ANALOG = ("vdd_uw", "vref_uw", "vcm_uw", "analog_uw")


class BenchError(ValueError):
    pass


def simulate(folder, text):
    output = spice.run(folder, "power_run", text)
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in ANALOG:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in ANALOG if name not in figures]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}, see {folder}/power_run.log")
    return figures


def produce():
    folder = Path(environment("SIGNOFF_DIR"))
    text = spice.deck(DECK, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                      environment("PDK_ROOT"))
    # The logic's share comes from the flow's power report at typical, read
    # first, so a missing report fails before the transient.
    logic_uw = logic_power_uw()
    figures = simulate(folder, text)
    figures["logic_uw"] = logic_uw
    figures["total_uw"] = figures["analog_uw"] + figures["logic_uw"]
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def main():
    return report("power_bench", produce)


if __name__ == "__main__":
    sys.exit(main())
