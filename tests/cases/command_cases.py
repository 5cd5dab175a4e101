# ----------------------------------------------------------------------------
# command_cases.py   writes the cases of the assign and confirm commands
# ----------------------------------------------------------------------------
# Run from the project's root after the model is built and inl_cases.py has
# written inl_good.csv:
#   python3 tests/cases/command_cases.py

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from durable_segments import block_parameters                                # noqa: E402
from durable_segments.inl import write_record                                # noqa: E402
from durable_segments.model import Model, Setting                            # noqa: E402
from durable_segments.tester import (assign_from_record, pins_of, positions_of,  # noqa: E402
                                     raised, read_back, read_parameters, sensitivity,
                                     static_record)
from inl_cases import PLANTED, edit                                          # noqa: E402

CASES     = ROOT / "tests" / "cases"
SCRATCH   = ROOT / "build" / "command_cases"
GENERATOR = "tests/cases/command_cases.py"
OVER      = {"seg7": +0.05}      # 3.2 LSB, more than any assignment can hide


def planted(plates):
    parameters = read_parameters(CASES / "model_ideal.txt")
    for plate, deviation in plates.items():
        parameters = raised(parameters, plate, 1 + deviation)
    return parameters


def record(model, setting, plates):
    taken = static_record(model, setting)
    taken.notes = {"generator": GENERATOR,
                   "planted": " ".join(f"{plate}:{value:+g}" for plate, value in plates.items()),
                   **taken.notes}
    return taken


def trimmed(name, plates, matrix, test_record=None):
    """Pin file and confirming record of one planted part, from its own
    test-mode record or the one given."""
    model = Model(planted(plates), SCRATCH / name)
    if test_record is None:
        test_record = CASES / f"inl_{name}_test.csv"
        write_record(test_record, record(model, Setting(test_mode=True), plates))
    _, order = assign_from_record(matrix, test_record, CASES / f"pins_{name}.csv",
                                  notes={"generator": GENERATOR,
                                         "record": test_record.relative_to(ROOT)})
    positions = positions_of(order)
    confirming = record(model, Setting(remap=read_back(model, positions)), plates)
    write_record(CASES / f"inl_{name}_confirming.csv", confirming)
    return positions


def main():
    ideal = read_parameters(CASES / "model_ideal.txt")
    matrix = sensitivity(ideal, SCRATCH / "sensitivity")

    # parts that pass and fail their confirming record
    positions = trimmed("good", PLANTED, matrix, test_record=CASES / "inl_good.csv")
    trimmed("over", OVER, matrix)

    # confirming records cut or spoilt
    good = (CASES / "inl_good_confirming.csv").read_text()
    value = good.split("\n")[good.split("\n").index("code,inl_lsb") + 1 + 401].split(",")[1]
    row = good.index("\n700,") + 1
    cases = {
        "truncated":      good[:row + 6],
        "garbled":        edit(good, 512, "512;0.0x13"),
        "nan":            edit(good, 300, "300,nan"),
        "missing_code":   edit(good, 400, None),
        "duplicate_code": edit(good, 400, f"401,{value}"),
    }
    for name, text in cases.items():
        (CASES / f"inl_good_confirming_{name}.csv").write_text(text)

    # identification records with pins that are not every 0
    test = (CASES / "inl_good.csv").read_text()
    zero = "# pins = " + " ".join(["0"] * 15)
    edited = f"\n# edit = pins line replaced by {GENERATOR}"
    programmed = "# pins = " + " ".join(str(pin) for pin in pins_of(positions))
    (CASES / "inl_programmed_pins.csv").write_text(test.replace(zero, programmed + edited))
    (CASES / "inl_garbled_pins.csv").write_text(test.replace(zero, "# pins = 0 0 0 0 16" + edited))

    # an open bridge leaves the sub-DAC no weight, so the rank falls to 16
    block_parameters.write(CASES / "parameters_no_bridge.txt", dict(ideal, c_bridge=1e-21),
                           [f"model_ideal.txt with the bridge capacitor open, "
                            f"written by {GENERATOR}"])


if __name__ == "__main__":
    main()
