# ----------------------------------------------------------------------------
# test_logic_bench.py   counts read from the logic bench's output
# ----------------------------------------------------------------------------

import pytest

from durable_segments.logic_bench import BenchError, counts


def test_counts_known_answer():
    text = "FAIL at 10.0 ns: x\nchecks = 3249\nfailures = 125\n"
    assert counts(text) == {"checks": 3249, "failures": 125}


@pytest.mark.parametrize("text", [
    "checks = 3249\n",                              # no failures line
    "failures = 0\n",                               # no checks line
    "checks = 0\nfailures = 0\n",                   # nothing checked
    "checks = 10\nfailures = 0\nfailures = 0\n",    # printed twice
    "checks = 10\nfailures = none\n",               # garbled
])
def test_counts_refuse(text):
    with pytest.raises(BenchError):
        counts(text)
