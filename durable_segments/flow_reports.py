# ----------------------------------------------------------------------------
# flow_reports.py   reading the OpenROAD flow's results
# ----------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
FLOW     = ROOT / "flow"
WORK     = ROOT / "build" / "flow"
RESULTS  = WORK / "results" / "sky130hd" / "sar_control" / "base"
REPORTS  = WORK / "reports" / "sky130hd" / "sar_control" / "base"
LOGS     = WORK / "logs" / "sky130hd" / "sar_control" / "base"

ROUTED       = ("6_final.odb", "6_final.sdc", "6_final.spef")
ROUTE_METRIC = LOGS / "5_2_route.json"
POWER_REPORT = REPORTS / "6_power_tt.rpt"
SOURCES      = [ROOT / "rtl" / "sar_control.sv", *sorted(FLOW.glob("*"))]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Build state
# ----------------------------------------------------------------------------

def routed_files():
    """The routed design's files, which must be newer than every source."""
    paths = [RESULTS / name for name in ROUTED]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise ReportError(f"no routed result ({', '.join(missing)}); run `make flow`")
    built = min(path.stat().st_mtime for path in paths)
    stale = [path.name for path in SOURCES if path.stat().st_mtime > built]
    if stale:
        raise ReportError(f"the routed result is older than {', '.join(stale)}; run `make flow`")
    return dict(zip(("odb", "sdc", "spef"), paths))


def corner_libraries(config=FLOW / "config.mk"):
    """Slow and fast Liberty files, as the flow's configuration names them."""
    text = Path(config).read_text()
    libraries = {}
    for corner in ("slow", "fast"):
        match = re.search(rf"^export\s+{corner.upper()}_LIB_FILES\s*=\s*\$\(LIB_DIR\)/(\S+)\s*$",
                          text, re.MULTILINE)
        if not match:
            raise ReportError(f"{config}: no {corner.upper()}_LIB_FILES in $(LIB_DIR)")
        libraries[corner] = match.group(1)
    return libraries


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def route_violations(path=ROUTE_METRIC):
    """Detailed-routing DRC errors plus antenna nets from the route step's metrics."""
    try:
        metrics = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def worst_slacks(text, source="timing log"):
    """Worst setup and hold slack in ns from report_worst_slack -max and -min."""
    slacks = {}
    for kind, value in re.findall(rf"^worst slack (max|min) (\S+)\s*$", text, re.MULTILINE):
        if kind in slacks:
            raise ReportError(f"{source}: worst slack {kind} given twice")
        if not re.fullmatch(NUMBER, value) or not math.isfinite(float(value)):
            raise ReportError(f"{source}: worst slack {kind} is {value!r}, so nothing was timed")
        slacks[kind] = float(value)
    missing = [kind for kind in ("max", "min") if kind not in slacks]
    if missing:
        raise ReportError(f"{source}: no worst slack {' or '.join(missing)}")
    return slacks["max"], slacks["min"]


def unconstrained_endpoints(text, source="timing log"):
    """Count of endpoints with no timing check, as timing.tcl prints it."""
    counts = re.findall(r"^unconstrained_endpoints\b(.*)$", text, re.MULTILINE)
    if len(counts) != 1:
        raise ReportError(f"{source}: expected one unconstrained_endpoints line, found {len(counts)}")
    value = counts[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise ReportError(f"{source}: unconstrained_endpoints is {value!r}, not a count")
    return int(value)


def power_uw(text, source=POWER_REPORT):
    """Total power in uW from report_power, with every pin's activity from the run."""
    annotated = re.search(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if not annotated:
        raise ReportError(f"{source}: no activity annotation count")
    if int(annotated.group(1)) != 0:
        raise ReportError(f"{source}: {annotated.group(1)} pins have no activity from the run")

    totals = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$",
                        text, re.MULTILINE)
    if len(totals) != 1:
        raise ReportError(f"{source}: expected one Total row, found {len(totals)}")
    internal, switching, leakage, total = (float(value) for value in totals[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError(f"{source}: the Total row does not add up")
    return total * 1e6


def logic_power_uw(path=POWER_REPORT):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no power report {path}; run `make flow`")
    routed_files()
    return power_uw(path.read_text(), path)
