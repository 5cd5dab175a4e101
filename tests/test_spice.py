# ----------------------------------------------------------------------------
# test_spice.py   deck runner of the command benches
# ----------------------------------------------------------------------------

import pytest

from durable_segments import spice

DECK = """divider with a project path in a comment
* $ROOT/tests/cases/model_ideal.txt
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
print v(b)
.endc
.end
"""

COSIM_LOG = """Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 64/0.
/tmp/tmp.2jdcfr8tc1/main/build/sar_control.vvp: Unable to open input file.
"""


def test_project_file_is_linked_under_a_lowercase_name(tmp_path):
    output = spice.run(tmp_path, "divider", DECK)
    assert "v(b) = 5.0000000000e-01" in output
    linked = tmp_path / "model_ideal.txt"
    assert linked.is_symlink()
    assert linked.resolve() == (spice.ROOT / "tests" / "cases" / "model_ideal.txt").resolve()
    assert "* ./model_ideal.txt" in (tmp_path / "divider.sp").read_text()


def test_two_project_files_under_one_lowercase_name_are_an_error(tmp_path):
    deck = DECK.replace("* $ROOT/tests/cases/model_ideal.txt",
                        "* $ROOT/blocks/sampler.sp\n* $ROOT/benches/sampler.sp")
    with pytest.raises(spice.SpiceError, match="both be linked as sampler.sp"):
        spice.run(tmp_path, "divider", deck)


@pytest.mark.parametrize("line", COSIM_LOG.splitlines())
def test_cosimulation_that_cannot_load_is_an_error(line):
    assert spice.ERROR.search(line)


def test_failed_deck_is_an_error(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run(tmp_path, "broken", "broken deck\nr1 a 0 nonsense\n.control\nop\n.endc\n.end\n")
