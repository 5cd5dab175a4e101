# ----------------------------------------------------------------------------
# reset_bench.py   Icarus reset test of the SAR control
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

from durable_segments.cli import environment, report

ROOT    = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "tests" / "reset" / "reset_tb.sv", ROOT / "rtl" / "sar_control.sv"]
COUNT   = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class BenchError(ValueError):
    pass


def unknown_outputs(text, source="vvp output"):
    counts = COUNT.findall(text)
    if len(counts) != 1:
        raise BenchError(f"{source}: expected one unknown_outputs count, found {len(counts)}")
    return int(counts[0])


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def produce():
    folder = Path(environment("SIGNOFF_DIR"))
    run(["iverilog", "-g2012", "-o", "reset_tb.vvp", *map(str, SOURCES)], folder, "iverilog.log")
    output = run(["vvp", "-n", "reset_tb.vvp"], folder, "vvp.log")
    return f"unknown_outputs = {unknown_outputs(output, folder / 'vvp.log')}\n"


def main():
    return report("reset_bench", produce)


if __name__ == "__main__":
    sys.exit(main())
