# ----------------------------------------------------------------------------
# test_reset_bench.py   unknown-output count of the reset test
# ----------------------------------------------------------------------------

import pytest

from durable_segments.reset_bench import BenchError, unknown_outputs

OUTPUT = """   1406 ns  held from time zero: seg[14] is x
   5781 ns  after release: sub[0] is x
unknown_outputs = 21
"""


def test_count_known_answer():
    assert unknown_outputs(OUTPUT) == 21


def test_count_zero():
    assert unknown_outputs("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "   1406 ns  held from time zero: seg[14] is x\n",
    "unknown_outputs = \n",
    "unknown_outputs = -1\n",
    "unknown_outputs = x\n",
    "unknown_outputs = 0\nunknown_outputs = 3\n",
])
def test_count_garbled_fails(text):
    with pytest.raises(BenchError):
        unknown_outputs(text)
