# ----------------------------------------------------------------------------
# test_flow_reports.py   reading the OpenROAD flow's reports
# ----------------------------------------------------------------------------

import json
import os

import pytest

from durable_segments import flow_reports
from durable_segments.flow_reports import (ReportError, corner_libraries, power_uw,
                                           route_violations, unconstrained_endpoints,
                                           worst_slacks)

# ----------------------------------------------------------------------------
# Power report
# ----------------------------------------------------------------------------

POWER = """vcd          3379
unannotated     0
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           6.5539e-07 8.3164e-08 3.3426e-10 7.3889e-07  35.9%
Combinational        2.7093e-07 4.0215e-07 2.1046e-09 6.7519e-07  32.8%
Clock                2.9248e-07 3.5173e-07 1.0773e-10 6.4432e-07  31.3%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                1.2188e-06 8.3705e-07 2.5466e-09 2.0584e-06 100.0%
                          59.2%      40.7%       0.1%
"""


def test_power_total_in_microwatts():
    assert power_uw(POWER) == pytest.approx(2.0584, abs=1e-6)


def test_power_reads_the_total_row_not_a_group():
    scaled = POWER.replace("2.0584e-06 100.0%", "4.1168e-06 100.0%").replace(
        "1.2188e-06 8.3705e-07", "3.2772e-06 8.3705e-07")
    assert power_uw(scaled) == pytest.approx(4.1168, abs=1e-6)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("unannotated     0", "unannotated    12"),
    lambda text: text.replace("unannotated     0\n", ""),
    lambda text: text.split("Total                1.2")[0],
    lambda text: text.replace("2.0584e-06 100.0%", "2.0584e-05 100.0%"),
    lambda text: text.replace("1.2188e-06", "nan"),
    lambda text: text + text,
])
def test_power_garbled_fails(garble):
    with pytest.raises(ReportError):
        power_uw(garble(POWER))


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

SLACK = """Startpoint: cycle[0]$_DFF_PN1_ (rising edge-triggered flip-flop clocked by clk)
           0.38   slack (MET)
worst slack max 365.003
worst slack min 0.948
"""


def test_slacks_known_answer():
    assert worst_slacks(SLACK) == (365.003, 0.948)


def test_slacks_in_either_order_keep_their_kind():
    swapped = "worst slack min -0.125\nworst slack max 12.5\n"
    assert worst_slacks(swapped) == (12.5, -0.125)


@pytest.mark.parametrize("text", [
    "worst slack max 365.003\n",
    "worst slack min 0.948\n",
    "worst slack max INF\nworst slack min 0.948\n",
    "worst slack max 365.003\nworst slack min\n",
    SLACK + "worst slack min 0.5\n",
    "",
])
def test_slacks_garbled_fail(text):
    with pytest.raises(ReportError):
        worst_slacks(text)


# ----------------------------------------------------------------------------
# Unconstrained endpoints
# ----------------------------------------------------------------------------

def test_unconstrained_known_answer():
    assert unconstrained_endpoints(SLACK + "unconstrained_endpoints 0\n") == 0
    assert unconstrained_endpoints("Warning: There are 2 unconstrained endpoints.\n"
                                   "unconstrained_endpoints 2\n") == 2


@pytest.mark.parametrize("text", [
    SLACK,                                                         # not printed
    "Warning: There are 2 unconstrained endpoints.\n",             # only the warning
    "unconstrained_endpoints\n",                                   # no count
    "unconstrained_endpoints two\n",                               # garbled
    "unconstrained_endpoints -1\n",
    "unconstrained_endpoints 0\nunconstrained_endpoints 0\n",       # printed twice
    "",
])
def test_unconstrained_garbled_fails(text):
    with pytest.raises(ReportError):
        unconstrained_endpoints(text)


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------

def metrics(tmp_path, **values):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(values))
    return path


def test_violations_add_drc_and_antenna(tmp_path):
    path = metrics(tmp_path, **{"detailedroute__route__drc_errors": 3,
                                "detailedroute__antenna__violating__nets": 1})
    assert route_violations(path) == 4


def test_violations_clean(tmp_path):
    path = metrics(tmp_path, **{"detailedroute__route__drc_errors": 0,
                                "detailedroute__antenna__violating__nets": 0})
    assert route_violations(path) == 0


@pytest.mark.parametrize("values", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 1.5, "detailedroute__antenna__violating__nets": 0},
])
def test_violations_garbled_fail(tmp_path, values):
    with pytest.raises(ReportError):
        route_violations(metrics(tmp_path, **values))


def test_violations_not_json_fails(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(ReportError):
        route_violations(path)


def test_violations_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        route_violations(tmp_path / "5_2_route.json")


# ----------------------------------------------------------------------------
# Configuration and build state
# ----------------------------------------------------------------------------

def test_corner_libraries_of_the_flow():
    libraries = corner_libraries()
    assert libraries["slow"].startswith("sky130_fd_sc_hd__ss_")
    assert libraries["fast"].startswith("sky130_fd_sc_hd__ff_")


def test_corner_library_missing_fails(tmp_path):
    config = tmp_path / "config.mk"
    config.write_text("export SLOW_LIB_FILES = $(LIB_DIR)/slow.lib\n")
    with pytest.raises(ReportError):
        corner_libraries(config)


def test_missing_routed_result_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow_reports, "RESULTS", tmp_path)
    with pytest.raises(ReportError, match="no routed result"):
        flow_reports.routed_files()


def test_stale_routed_result_fails(tmp_path, monkeypatch):
    for name in flow_reports.ROUTED:
        (tmp_path / name).write_text("")
    source = tmp_path / "sar_control.sv"
    source.write_text("")
    monkeypatch.setattr(flow_reports, "RESULTS", tmp_path)
    monkeypatch.setattr(flow_reports, "SOURCES", [source])
    assert flow_reports.routed_files()["odb"] == tmp_path / "6_final.odb"

    later = source.stat().st_mtime + 10
    os.utime(source, (later, later))
    with pytest.raises(ReportError, match="older than"):
        flow_reports.routed_files()
