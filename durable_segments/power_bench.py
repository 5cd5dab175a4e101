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
SOURCES = ("vdd_uw", "comparator_uw", "clock_buffer_uw", "vref_uw", "vcm_uw")


class BenchError(ValueError):
    pass


def simulate(folder, text):
    output = spice.run(folder, "power_run", text)
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in SOURCES:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in SOURCES if name not in figures]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}, see {folder}/power_run.log")
    return figures


def counted(power):
    """A source's share of the total. A reference buffer cannot take back the
    charge that a source sinks, so one that sinks on average counts as zero."""
    return max(power, 0.0)


def parts(sources, logic_uw):
    """Each source's power as printed, and the parts that the total adds."""
    figures = dict(sources)
    figures["comparator_total_uw"] = counted(sources["comparator_uw"]) \
        + counted(sources["clock_buffer_uw"])
    figures["kit_cells_uw"] = counted(sources["vdd_uw"])
    figures["dac_uw"] = counted(sources["vref_uw"])
    figures["vcm_counted_uw"] = counted(sources["vcm_uw"])
    figures["analog_uw"] = sum(counted(power) for power in sources.values())
    figures["logic_uw"] = logic_uw
    figures["total_uw"] = figures["analog_uw"] + logic_uw
    return figures


def produce():
    folder = Path(environment("SIGNOFF_DIR"))
    text = spice.deck(DECK, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                      environment("PDK_ROOT"))
    # The logic's share comes from the flow's power report at typical, read
    # first, so a missing report fails before the transient.
    logic_uw = logic_power_uw()
    figures = parts(simulate(folder, text), logic_uw)
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def main():
    return report("power_bench", produce)


if __name__ == "__main__":
    sys.exit(main())
