# ----------------------------------------------------------------------------
# assign.py   remap pins from a measured test-mode INL record
# ----------------------------------------------------------------------------

import argparse
import sys
import tempfile

from durable_segments.tester import (assign_from_record, identification_record, pins_of,
                                     positions_of, read_parameters, remap_word, sensitivity)

REFUSED = 2

DESCRIPTION = """\
Identify the segment deviations of one part from its test-mode INL record
and write the remap pins of the two-ended assignment.

The sensitivity matrix is built from the model with the parameter file
(the format that durable_segments.block_parameters writes). The record is
the CSV file of durable_segments.inl, taken in test mode with every pin 0.
The residual ratio of the fit and the assignment are printed: order gives
the physical segment at each logical position, position 0 first, and pins
the fifteen pin values, segment 0 first. The pins are then loaded and
confirmed with a normal-mode record (python3 -m durable_segments.confirm)."""

EPILOG = """\
exit status:
  0  pin file written
  2  input refused (record, parameter file, or a sensitivity rank other
     than the model's); the reason goes to stderr and no pin file is written"""


def run(parameter_file, record_file, pin_file):
    """Figures of the fit and assignment; the pin file is written last."""
    parameters = read_parameters(parameter_file)
    identification_record(record_file)     # refused before the model runs
    with tempfile.TemporaryDirectory(prefix="durable_segments_assign_") as folder:
        matrix = sensitivity(parameters, folder)

    identification, order = assign_from_record(
        matrix, record_file, pin_file, notes={"record": record_file, "parameters": parameter_file})
    pins = pins_of(positions_of(order))

    deviations = identification.deviations * 100
    lines = [f"rank = {matrix.rank}",
             f"residual_ratio = {identification.residual_ratio:.4f}",
             "deviations_pct = " + " ".join(f"{value:+.3f}" for value in deviations),
             "order = " + " ".join(str(segment) for segment in order),
             "pins = " + " ".join(str(pin) for pin in pins),
             f"remap = {remap_word(pins):015x}",
             f"pin_file = {pin_file}"]
    return "".join(line + "\n" for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m durable_segments.assign",
                                     description=DESCRIPTION, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("parameters", help="model parameter file")
    parser.add_argument("record", help="test-mode INL record of the part")
    parser.add_argument("--pins", required=True, help="pin file to write")
    arguments = parser.parse_args(argv)
    try:
        text = run(arguments.parameters, arguments.record, arguments.pins)
    except (OSError, ValueError) as error:
        print(f"assign: {error}", file=sys.stderr)
        print("assign: refused, no pin file written", file=sys.stderr)
        return REFUSED
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
