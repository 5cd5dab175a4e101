# ----------------------------------------------------------------------------
# inl_cases.py   writes the INL record cases of the tests
# ----------------------------------------------------------------------------
# Run from the project's root after the model is built:
#   python3 tests/cases/inl_cases.py

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from durable_segments.inl import write_record                                 # noqa: E402
from durable_segments.model import Model, Setting                            # noqa: E402
from durable_segments.tester import raised, read_parameters, static_record   # noqa: E402

CASES   = ROOT / "tests" / "cases"
SOURCE  = "generator = tests/cases/inl_cases.py"
PLANTED = {"seg3": +0.006, "seg9": -0.004, "seg12": +0.0025}   # relative, also in the tests


def planted_parameters():
    parameters = read_parameters(CASES / "model_ideal.txt")
    for plate, deviation in PLANTED.items():
        parameters = raised(parameters, plate, 1 + deviation)
    return parameters


def record(model, setting):
    taken = static_record(model, setting)
    taken.notes = {"generator": "tests/cases/inl_cases.py",
                   "planted": " ".join(f"{plate}:{value:+g}" for plate, value in PLANTED.items()),
                   **taken.notes}
    return taken


def edit(text, code, row):
    """Replace the row of one code; None removes it."""
    lines = text.split("\n")
    index = lines.index("code,inl_lsb") + 1 + code
    if row is None:
        del lines[index]
    else:
        lines[index] = row
    return "\n".join(lines)


def main():
    model = Model(planted_parameters(), ROOT / "build" / "inl_cases")
    write_record(CASES / "inl_good.csv", record(model, Setting(test_mode=True)))
    write_record(CASES / "inl_normal_mode.csv", record(model, Setting()))

    good = (CASES / "inl_good.csv").read_text()
    value = good.split("\n")[good.split("\n").index("code,inl_lsb") + 1 + 401].split(",")[1]
    body = good[good.index("code,inl_lsb"):]
    row = good.index("\n700,") + 1
    cases = {
        "truncated":      good[:row + 6],
        "truncated_rows": good[:row],
        "truncated_last": good[:-1],
        "garbled":        edit(good, 512, "512;0.0x13"),
        "nan":            edit(good, 300, "300,nan"),
        "inf":            edit(good, 301, "301,inf"),
        "missing_code":   edit(good, 400, None),
        "duplicate_code": edit(good, 400, f"401,{value}"),
        "endpoint":       edit(good, 1023, "1023,0.250000"),
        "no_header":      f"# {SOURCE}, header removed\n" + body,
    }
    for name, text in cases.items():
        (CASES / f"inl_{name}.csv").write_text(text)


if __name__ == "__main__":
    main()
