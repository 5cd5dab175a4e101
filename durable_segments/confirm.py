# ----------------------------------------------------------------------------
# confirm.py   pass or fail of a confirming normal-mode INL record
# ----------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from durable_segments.inl import read_record
from durable_segments.tester import PEAK_LIMIT, TesterError, pins_of, read_pins, remap_word

FAILED  = 1
REFUSED = 2

DESCRIPTION = f"""\
Judge a part's confirming INL record against the pin file that
python3 -m durable_segments.assign wrote for it.

The record is the CSV file of durable_segments.inl, taken in normal mode
with the pins of the pin file, which its header must carry. The part
passes when the peak INL is within {PEAK_LIMIT} LSB. Nothing is written."""

EPILOG = f"""\
exit status:
  0  pass, peak INL within {PEAK_LIMIT} LSB
  1  fail, peak INL over {PEAK_LIMIT} LSB
  2  input refused (record, pin file, or a record taken in test mode or
     with other pins); the reason goes to stderr"""


def judge(record_file, pin_file):
    """The record, refused unless it was taken in normal mode with the pins."""
    pins = tuple(pins_of(read_pins(pin_file)))
    record = read_record(record_file, test_mode=False)
    if record.pins != pins:
        raise TesterError(f"{record_file}: record taken with pins "
                          f"{' '.join(map(str, record.pins))}, {pin_file} holds "
                          f"{' '.join(map(str, pins))}")
    return record, remap_word(pins)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m durable_segments.confirm",
                                     description=DESCRIPTION, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("record", help="normal-mode INL record of the part")
    parser.add_argument("--pins", required=True, help="pin file written for the part")
    arguments = parser.parse_args(argv)
    try:
        record, word = judge(arguments.record, arguments.pins)
    except (OSError, ValueError) as error:
        print(f"confirm: {error}", file=sys.stderr)
        print("confirm: refused, the part is neither passed nor failed", file=sys.stderr)
        return REFUSED

    code = int(np.argmax(np.abs(record.inl)))
    passed = record.peak <= PEAK_LIMIT
    print(f"remap = {word:015x}")
    print(f"peak_inl_lsb = {record.peak:.4f}")
    print(f"peak_code = {code}")
    print(f"limit_lsb = {PEAK_LIMIT}")
    print(f"confirmed = {int(passed)}")
    if not passed:
        print(f"confirm: fail, peak INL {record.peak:.3f} LSB at code {code}, over "
              f"{PEAK_LIMIT} LSB", file=sys.stderr)
        return FAILED
    print(f"confirm: pass, peak INL {record.peak:.3f} LSB at code {code}, within "
          f"{PEAK_LIMIT} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
