# ----------------------------------------------------------------------------
# flow_bench.py   routed violations, slack and power of the logic
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

from durable_segments.cli import environment, report
from durable_segments.flow_reports import (FLOW, ReportError, corner_libraries,
                                           logic_power_uw, route_violations,
                                           routed_files, unconstrained_endpoints,
                                           worst_slacks)

LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"


def corner_timing(corner, library, folder):
    """Setup and hold slack and unconstrained endpoints with one corner's Liberty."""
    files = routed_files()
    log = folder / f"timing_{corner}.log"
    run = subprocess.run(["openroad", "-exit", "-no_init", str(FLOW / "timing.tcl")],
                         capture_output=True, text=True,
                         env={**os.environ, "FLOW_RESULTS": str(files["odb"].parent),
                              "CORNER_LIB": str(library)})
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ReportError(f"openroad exited with {run.returncode}, see {log}")
    setup, hold = worst_slacks(run.stdout, log)
    return setup, hold, unconstrained_endpoints(run.stdout, log)


def produce():
    folder = Path(environment("SIGNOFF_DIR"))
    pdk_root = Path(environment("PDK_ROOT"))

    lines = [("route_violations", route_violations())]
    unconstrained = []
    for corner, name in corner_libraries().items():
        library = pdk_root / LIB_DIR / name
        if not library.is_file():
            raise ReportError(f"no Liberty file {library}")
        setup, hold, count = corner_timing(corner, library, folder)
        lines += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
        unconstrained.append(count)
    lines.append(("unconstrained_endpoints", max(unconstrained)))
    lines.append(("logic_uw", logic_power_uw()))

    return "".join(f"{name} = {value:.6g}\n" for name, value in lines)


def main():
    return report("flow_bench", produce)


if __name__ == "__main__":
    sys.exit(main())
