# ----------------------------------------------------------------------------
# logic_bench.py   self-checking logic bench around the model
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

from durable_segments.cli import report

ROOT       = Path(__file__).resolve().parents[1]
BENCH      = ROOT / "build" / "logic_bench" / "logic_bench"
PARAMETERS = ROOT / "tests" / "cases" / "model_ideal.txt"
COUNT      = re.compile(r"^(checks|failures) = (\d+)$")


class BenchError(ValueError):
    pass


def counts(text):
    found = {}
    for line in text.splitlines():
        match = COUNT.match(line.strip())
        if match:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    for name in ("checks", "failures"):
        if name not in found:
            raise BenchError(f"the logic bench printed no {name}")
    if found["checks"] == 0:
        raise BenchError("the logic bench made no checks")
    return found


def produce():
    if not BENCH.is_file():
        raise BenchError(f"{BENCH} is not built (make logic_bench)")
    run = subprocess.run([str(BENCH), f"+parameters={PARAMETERS}"], capture_output=True, text=True)
    for line in run.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    if run.returncode != 0:
        raise BenchError(f"the logic bench exited with {run.returncode}: {run.stderr.strip()}")
    found = counts(run.stdout)
    return f"failures = {found['failures']}\nchecks = {found['checks']}\n"


def main():
    return report("logic_bench", produce)


if __name__ == "__main__":
    sys.exit(main())
