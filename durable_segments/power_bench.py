# ----------------------------------------------------------------------------
# power_bench.py   converter power at 50 kS/s
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from durable_segments.cli import environment, report
from durable_segments.flow_reports import logic_power_uw

ROOT       = Path(__file__).resolve().parents[1]
DECK       = ROOT / "benches" / "power.sp"
STD_CELLS  = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE     = re.compile(r"^(\w+)\s*=\s*(\S+)$")
ANALOG     = ("vdd_uw", "vref_uw", "vcm_uw", "analog_uw")

START_UP = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""


class BenchError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def expand(path, pdk_root):
    """Inline the project's own includes and point the kit's at $PDK_ROOT."""
    lines = []
    for line in Path(path).read_text().splitlines():
        include = re.match(r"^\.include\s+(\S+)", line)
        if include and include.group(1).endswith(STD_CELLS):
            lines.append(f".include {pdk_root}/sky130A/{STD_CELLS}")
        elif include and not include.group(1).startswith("/"):
            lines.extend(expand(ROOT / include.group(1), pdk_root))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def deck(header, netlist, pdk_root):
    title, *body = expand(DECK, pdk_root)
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def simulate(folder, text):
    (folder / "power_run.sp").write_text(text)
    (folder / ".spiceinit").write_text(START_UP)
    run = subprocess.run(["ngspice", "-b", "power_run.sp"], cwd=folder, capture_output=True,
                         text=True, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    (folder / "power_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode}, see {folder}/power_run.log")
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in ANALOG:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in ANALOG if name not in figures]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}, see {folder}/power_run.log")
    return figures


def produce():
    folder = Path(environment("SIGNOFF_DIR"))
    text = deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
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
