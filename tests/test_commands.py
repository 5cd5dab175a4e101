# ----------------------------------------------------------------------------
# test_commands.py   assign and confirm commands run as a user runs them
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from durable_segments.model import BINARY
from durable_segments.tester import read_pins

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal.txt"


@pytest.fixture(autouse=True)
def model_built():
    """Every assignment runs the model, so a missing binary fails, never skips."""
    if not BINARY.is_file():
        pytest.fail(f"{BINARY} is missing: make model builds it")


def command(name, *arguments):
    return subprocess.run([sys.executable, "-m", f"durable_segments.{name}",
                           *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)


def figures(run):
    return dict(line.split(" = ", 1) for line in run.stdout.splitlines() if " = " in line)


def assign(record, pins, parameters=IDEAL):
    return command("assign", parameters, record, "--pins", pins)


def confirm(record, pins):
    return command("confirm", record, "--pins", pins)


# ----------------------------------------------------------------------------
# Help
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["assign", "confirm"])
def test_help_gives_usage_and_exit_status(name):
    run = command(name, "--help")
    assert run.returncode == 0
    assert f"python3 -m durable_segments.{name}" in run.stdout
    assert "exit status" in run.stdout and "--pins" in run.stdout


# ----------------------------------------------------------------------------
# Assignment
# ----------------------------------------------------------------------------

def test_assign_writes_the_pins_of_the_planted_part(tmp_path):
    run = assign(CASES / "inl_good.csv", tmp_path / "pins.csv")
    assert run.returncode == 0, run.stderr
    printed = figures(run)
    assert printed["rank"] == "20"
    assert float(printed["residual_ratio"]) < 1e-3
    assert sorted(map(int, printed["order"].split())) == list(range(15))

    # seg3 (+0.6%), seg9 (-0.4%) and seg12 (+0.25%) return from their mean
    deviations = [float(value) for value in printed["deviations_pct"].split()]
    mean = (0.6 - 0.4 + 0.25) / 15
    assert deviations[3] == pytest.approx(0.6 - mean, abs=0.002)
    assert deviations[9] == pytest.approx(-0.4 - mean, abs=0.002)
    assert deviations[12] == pytest.approx(0.25 - mean, abs=0.002)
    assert deviations[0] == pytest.approx(-mean, abs=0.002)

    # the pins are those the confirming case was taken with
    assert read_pins(tmp_path / "pins.csv") == read_pins(CASES / "pins_good.csv")
    assert "# record = " in (tmp_path / "pins.csv").read_text()
    assert printed["pins"] == "11 0 4 11 1 5 5 10 1 14 8 5 8 1 4"


def assert_refused(run, message, folder):
    """A refusal exits with 2, gives its reason and leaves the folder empty."""
    assert run.returncode == 2
    assert message in run.stderr
    assert list(folder.iterdir()) == []


BAD_RECORDS = {
    "truncated":       "truncated",
    "truncated_last":  "truncated, the last line has no end",
    "truncated_rows":  "codes missing",
    "garbled":         "garbled row",
    "nan":             "INL of code 300 is nan",
    "inf":             "INL of code 301 is inf",
    "missing_code":    "codes missing, the first is 400",
    "duplicate_code":  "code 401 given twice",
    "endpoint":        "endpoint code 1023",
    "no_header":       "no header",
    "normal_mode":     "taken in normal mode, test mode needed",
    "programmed_pins": "every pin 0",
    "garbled_pins":    "pins '0 0 0 0 16'",
}


@pytest.mark.parametrize("case", BAD_RECORDS)
def test_assign_refuses_a_bad_record_and_writes_nothing(tmp_path, case):
    run = assign(CASES / f"inl_{case}.csv", tmp_path / "pins.csv")
    assert_refused(run, BAD_RECORDS[case], tmp_path)
    assert "no pin file written" in run.stderr
    assert run.stdout == ""


BAD_PARAMETERS = {
    "parameters_absent.txt":    "No such file",
    "parameters_missing.txt":   "no ",
    "parameters_garbled.txt":   "not a 'name = value' line",
    "parameters_nan.txt":       "is not finite",
    "parameters_duplicate.txt": "given twice",
    "parameters_unknown.txt":   "unknown parameter",
    "parameters_no_bridge.txt": "rank 16 at the singular-value drop, the model's is 20",
}


@pytest.mark.parametrize("case", BAD_PARAMETERS)
def test_assign_refuses_a_bad_parameter_file_and_writes_nothing(tmp_path, case):
    run = assign(CASES / "inl_good.csv", tmp_path / "pins.csv", parameters=CASES / case)
    assert_refused(run, BAD_PARAMETERS[case], tmp_path)


def test_a_refused_record_leaves_an_earlier_pin_file_as_it_was(tmp_path):
    earlier = (CASES / "pins_over.csv").read_text()
    (tmp_path / "pins.csv").write_text(earlier)
    run = assign(CASES / "inl_nan.csv", tmp_path / "pins.csv")
    assert run.returncode == 2
    assert (tmp_path / "pins.csv").read_text() == earlier
    assert [path.name for path in tmp_path.iterdir()] == ["pins.csv"]


def test_assign_into_a_missing_folder_is_refused(tmp_path):
    run = assign(CASES / "inl_good.csv", tmp_path / "absent" / "pins.csv")
    assert run.returncode == 2
    assert "no pin file written" in run.stderr
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------------
# Confirmation
# ----------------------------------------------------------------------------

def test_assigned_part_passes_its_confirming_record(tmp_path):
    assert assign(CASES / "inl_good.csv", tmp_path / "pins.csv").returncode == 0
    run = confirm(CASES / "inl_good_confirming.csv", tmp_path / "pins.csv")
    assert run.returncode == 0, run.stderr
    printed = figures(run)
    assert printed["confirmed"] == "1" and float(printed["peak_inl_lsb"]) <= 1.0
    assert "confirm: pass" in run.stdout


def test_part_over_the_limit_fails_its_confirming_record(tmp_path):
    # seg7 is 5% high, 3.2 LSB, which no assignment hides
    assert assign(CASES / "inl_over_test.csv", tmp_path / "pins.csv").returncode == 0
    assert read_pins(tmp_path / "pins.csv") == read_pins(CASES / "pins_over.csv")
    run = confirm(CASES / "inl_over_confirming.csv", tmp_path / "pins.csv")
    assert run.returncode == 1
    assert figures(run)["confirmed"] == "0" and float(figures(run)["peak_inl_lsb"]) > 1.0
    assert "confirm: fail, peak INL" in run.stderr and "over 1.0 LSB" in run.stderr


BAD_CONFIRMING = {
    "inl_good_confirming_truncated.csv":      "truncated",
    "inl_good_confirming_garbled.csv":        "garbled row",
    "inl_good_confirming_nan.csv":            "INL of code 300 is nan",
    "inl_good_confirming_missing_code.csv":   "codes missing, the first is 400",
    "inl_good_confirming_duplicate_code.csv": "code 401 given twice",
    "inl_good.csv":                           "taken in test mode, normal mode needed",
    "inl_normal_mode.csv":                    "record taken with pins 0 0 0",
    "inl_over_confirming.csv":                "record taken with pins 5 11 3",
    "inl_absent.csv":                         "No such file",
}


@pytest.mark.parametrize("case", BAD_CONFIRMING)
def test_confirm_refuses_a_bad_record(case):
    run = confirm(CASES / case, CASES / "pins_good.csv")
    assert run.returncode == 2
    assert BAD_CONFIRMING[case] in run.stderr
    assert "neither passed nor failed" in run.stderr
    assert run.stdout == ""


def test_confirm_refuses_a_pin_file_that_is_not_a_permutation(tmp_path):
    text = (CASES / "pins_good.csv").read_text().replace("\n1,1,0\n", "\n1,11,10\n")
    (tmp_path / "pins.csv").write_text(text)
    run = confirm(CASES / "inl_good_confirming.csv", tmp_path / "pins.csv")
    assert run.returncode == 2
    assert "position 11 given to more than one segment" in run.stderr


@pytest.mark.parametrize("cut, message", [("last_row", "14 rows, expected 15"),
                                          ("last_end", "the last line has no end")])
def test_confirm_refuses_a_truncated_pin_file(tmp_path, cut, message):
    text = (CASES / "pins_good.csv").read_text()
    if cut == "last_row":
        text = text[:text.rindex("\n", 0, -1) + 1]
    else:
        text = text[:-1]
    (tmp_path / "pins.csv").write_text(text)
    run = confirm(CASES / "inl_good_confirming.csv", tmp_path / "pins.csv")
    assert run.returncode == 2
    assert message in run.stderr


def test_confirm_refuses_a_missing_pin_file(tmp_path):
    run = confirm(CASES / "inl_good_confirming.csv", tmp_path / "pins.csv")
    assert run.returncode == 2
    assert "No such file" in run.stderr


# ----------------------------------------------------------------------------
# Against the whole procedure on the model
# ----------------------------------------------------------------------------

def test_commands_agree_with_the_procedure_on_its_own_records(tmp_path):
    folder = tmp_path / "procedure"
    run = command("tester", CASES / "parameters_tt.txt", "--folder", folder)
    assert run.returncode == 0, run.stderr
    procedure = figures(run)

    run = assign(folder / "production_inl.csv", tmp_path / "pins.csv",
                 parameters=CASES / "parameters_tt.txt")
    assert run.returncode == 0, run.stderr
    assert figures(run)["order"] == procedure["order"]
    assert figures(run)["residual_ratio"] == procedure["residual_ratio"]
    assert read_pins(tmp_path / "pins.csv") == read_pins(folder / "pins.csv")

    run = confirm(folder / "confirming_inl.csv", tmp_path / "pins.csv")
    assert run.returncode == 0, run.stderr
    assert figures(run)["peak_inl_lsb"] == procedure["confirming_peak_inl_lsb"]
