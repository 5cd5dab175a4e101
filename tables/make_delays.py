#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_delays.py   driver and comparator delay tables from ngspice
# ----------------------------------------------------------------------------
"""Runs tables/delay_driver.sp and tables/delay_comparator.sp on the blocks'
current netlists at every corner of signoff/adc.limits.toml and writes the
CSV tables beside them. Usage: python3 tables/make_delays.py [OUTDIR]"""

import csv
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
LIMITS = ROOT / "signoff" / "adc.limits.toml"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech" / "combined"
CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

DRIVER_UNITS = ["1", "2", "4"]
DRIVER_EDGES = ["rise", "fall"]
# Below 0.2 mV the trip point found from single decisions after start-up
# differs from that of a running burst by more than the overdrive.
OVERDRIVES_MV = ["0.2", "0.45", "1", "2", "5", "10", "50"]
POLARITIES = ["positive", "negative"]

# nf is read as in the kit's own ngspice start-up file
SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)


# ----------------------------------------------------------------------------
# corners and model header
# ----------------------------------------------------------------------------

def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return table["corner"]


def header(corner):
    """Kit models for one corner: process, resistor and capacitor sets."""
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    lines = [
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {MODELS}/continuous/parameters_fet_{process}.spice",
        f".include {MODELS}/continuous/parameters_res_{res}.spice",
        f".include {MODELS}/continuous/parameters_cap_{cap}.spice",
    ]
    lines += [f".include {MODELS}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {MODELS}/corners/{process}.spice",
        f".include {MODELS}/corners/{process}/specialized_cells.spice",
        f".include {MODELS}/rescap/{rescap}.spice",
        f".include {MODELS}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# one ngspice run
# ----------------------------------------------------------------------------

def run_one(deck_name, corner, work):
    folder = work / f"{deck_name}_{corner['name']}"
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICE_INIT)
    deck = (HERE / f"{deck_name}.sp").read_text()
    overdrives = " ".join(f"{value}m" for value in OVERDRIVES_MV)
    fields = {"HEADER": header(corner), "CELLS": CELLS, "ROOT": ROOT, "OVERDRIVES": overdrives}
    for key, value in fields.items():
        deck = deck.replace(f"@{key}@", str(value))
    deck_path = folder / "run.sp"
    deck_path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True,
                            text=True, cwd=folder, env=environment)
    output = result.stdout + result.stderr
    if result.returncode != 0 or FAILURE.search(output):
        raise RuntimeError(f"ngspice failed on {deck_name} at {corner['name']}\n{output[-3000:]}")
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("row ")]
    trips = [line.split()[1] for line in output.splitlines() if line.startswith("trip ")]
    return rows, trips


def check_complete(rows, keys, what):
    """Every expected key once, every value a finite positive number."""
    found = {}
    for row in rows:
        key = tuple(row[:len(keys[0])])
        values = [float(value) for value in row[len(keys[0]):]]
        if key in found:
            raise RuntimeError(f"{what}: {key} printed twice")
        if not values or not all(0 < value < 1e5 for value in values):
            raise RuntimeError(f"{what}: {key} has no valid value: {row}")
        found[key] = values
    missing = [key for key in keys if key not in found]
    if missing:
        raise RuntimeError(f"{what}: no value for {missing}")
    return found


# ----------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------

def write_table(path, source, header_row, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by tables/make_delays.py from tables/{source}, do not edit\n")
        writer = csv.writer(handle)
        writer.writerow(header_row)
        writer.writerows(rows)


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    jobs = [(deck, corner) for corner in corners()
            for deck in ("delay_driver", "delay_comparator")]

    # two ngspice runs at a time, one thread each
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(2) as pool:
        work = Path(scratch)
        results = list(pool.map(lambda job: run_one(*job, work), jobs))

    driver_rows, comparator_rows = [], []
    for (deck, corner), (rows, trips) in zip(jobs, results):
        name = corner["name"]
        if deck == "delay_driver":
            keys = [(units, edge) for units in DRIVER_UNITS for edge in DRIVER_EDGES]
            found = check_complete(rows, keys, f"driver table at {name}")
            for units, edge in keys:
                delay_ns, settle_ns = found[(units, edge)]
                driver_rows.append([name, units, edge, f"{delay_ns:.2f}", f"{settle_ns:.2f}"])
        else:
            if len(trips) != 1:
                raise RuntimeError(f"comparator table at {name}: no trip point")
            keys = [(_mv(overdrive), polarity) for overdrive in OVERDRIVES_MV for polarity in POLARITIES]
            rows = [[_mv(row[0])] + row[1:] for row in rows]
            found = check_complete(rows, keys, f"comparator table at {name}")
            for overdrive, polarity in keys:
                (decision_ns,) = found[(overdrive, polarity)]
                comparator_rows.append([name, overdrive, polarity, f"{decision_ns:.3f}",
                                        f"{float(trips[0]):.4f}"])

    write_table(target / "delay_driver.csv", "delay_driver.sp",
                ["corner", "units", "edge", "delay_ns", "settle_ns"], driver_rows)
    write_table(target / "delay_comparator.csv", "delay_comparator.sp",
                ["corner", "overdrive_mv", "polarity", "decision_ns", "trip_mv"], comparator_rows)


def _mv(text):
    """One spelling for an overdrive, whatever digits ngspice printed."""
    return f"{float(text):g}"


if __name__ == "__main__":
    main()
