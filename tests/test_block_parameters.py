# ----------------------------------------------------------------------------
# test_block_parameters.py   model parameter file and derivation
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from durable_segments.block_parameters import (ARRAY, MAIN_PLATES, NAMES, SUB_PLATES,
                                               ParameterError, charges, derive, lone_sizes,
                                               mim_size, node_matrix, read, write)

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "parameters_tt.txt"


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def test_reads_the_known_file():
    parameters = read(KNOWN)
    assert list(parameters) == list(NAMES)
    assert parameters["vref"] == 1.2
    assert parameters["unit_seg0_0"] == pytest.approx(3.46389375e-14, rel=1e-9)
    assert parameters["unit_sub3_7"] == pytest.approx(3.469173e-14, rel=1e-9)
    assert parameters["c_bridge"] == pytest.approx(3.67275e-14, rel=1e-9)
    assert parameters["c_coupling"] == pytest.approx(2.1184e-16, rel=1e-9)
    assert parameters["reset_charge_bridge"] < 0


def test_write_and_read_again(tmp_path):
    parameters = read(KNOWN)
    write(tmp_path / "again.txt", parameters, ["a note"])
    assert read(tmp_path / "again.txt") == pytest.approx(parameters, rel=1e-9)
    assert (tmp_path / "again.txt").read_text().startswith("# a note\n")


@pytest.mark.parametrize("case, message", [
    ("parameters_missing.txt",   r"no c_node_b"),
    ("parameters_unknown.txt",   r":99: unknown parameter c_gate"),
    ("parameters_nan.txt",       r":94: comparator_offset is not finite"),
    ("parameters_garbled.txt",   r":92: not a 'name = value' line"),
    ("parameters_duplicate.txt", r":11: vref given twice"),
])
def test_refuses(case, message):
    with pytest.raises(ParameterError, match=message):
        read(CASES / case)


def test_refuses_a_bad_number(tmp_path):
    text = KNOWN.read_text().replace("vcm                    = 0.9", "vcm = 0.9x")
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(ParameterError, match="vcm is not a number"):
        read(tmp_path / "bad.txt")


def test_write_refuses_an_incomplete_set(tmp_path):
    parameters = read(KNOWN)
    del parameters["c_top"]
    with pytest.raises(ParameterError, match="no c_top"):
        write(tmp_path / "out.txt", parameters)
    parameters = read(KNOWN)
    parameters["c_top"] = float("inf")
    with pytest.raises(ParameterError, match="c_top is not finite"):
        write(tmp_path / "out.txt", parameters)
    assert not (tmp_path / "out.txt").exists()


# ----------------------------------------------------------------------------
# Derivation from deck figures
# ----------------------------------------------------------------------------
# A made-up array with one unit of 30 fF, Cb of 32 fF beside 0.5 fF of
# coupling, Ct of 25 fF, 9 fF more on B and 100 fF more on T in the core
# than in the array (20 fF), where B has 8 fF.

UNIT, BRIDGE, COUPLING, TERM = 30e-15, 32e-15, 0.5e-15, 25e-15
TOP_ARRAY, TOP_CORE, NODE_B_ARRAY, NODE_B_CORE = 20e-15, 120e-15, 8e-15, 9e-15


def core_figures(top_rest, bridge_rest):
    figures = {}
    for plate in [*MAIN_PLATES, *SUB_PLATES]:
        figures[f"top_{plate}"] = UNIT * MAIN_PLATES.get(plate, 0)
        figures[f"bridge_{plate}"] = UNIT * SUB_PLATES.get(plate, 0)
    between = BRIDGE + COUPLING
    figures["top_bridge"] = figures["bridge_top"] = between
    figures["top_total"] = UNIT * 63 + between + top_rest
    figures["bridge_total"] = UNIT * 15 + between + TERM + bridge_rest
    return figures


def made_up_figures(top_step=1e-3, bridge_step=-2e-3, decision_step=4e-6):
    array = core_figures(TOP_ARRAY, NODE_B_ARRAY)
    array.update(lone_bridge=BRIDGE, lone_term=TERM)
    comparator = {"comparator_offset": 1.5e-3, "comparator_offset_code50": 1.4e-3,
                  "comparator_offset_code957": 1.6e-3,
                  "top_step_above": decision_step + 1e-7, "top_step_below": decision_step + 3e-7,
                  "top_step_idle": 2e-7, "bridge_step_above": 0.0, "bridge_step_below": 0.0,
                  "bridge_step_idle": 0.0}
    return {"array": array, "top": core_figures(TOP_CORE, NODE_B_CORE),
            "comparator": comparator, "noise": {"noise_uv": 150.0},
            "reset": {"top_step": top_step, "bridge_step": bridge_step}}


def test_capacitances_come_apart():
    parameters, _ = derive(made_up_figures(), 1.2, 0.9)
    assert parameters["unit_seg7_3"] == pytest.approx(UNIT)
    assert parameters["unit_b5_1"] == pytest.approx(UNIT)
    assert parameters["unit_sub3_0"] == pytest.approx(UNIT)
    assert parameters["c_bridge"] == pytest.approx(BRIDGE)
    assert parameters["c_coupling"] == pytest.approx(COUPLING)
    assert parameters["c_term"] == pytest.approx(TERM)
    assert parameters["c_top"] == pytest.approx(TOP_CORE)
    assert parameters["c_node_b"] == pytest.approx(NODE_B_CORE)
    assert parameters["comparator_noise"] == pytest.approx(150e-6)
    assert parameters["vref"] == 1.2 and parameters["vcm"] == 0.9


def test_charges_move_the_nodes_back():
    # A charge put on T alone moves B too, through the bridge, and the
    # charges found from both steps must be the one put there.
    parameters, _ = derive(made_up_figures(), 1.2, 0.9)
    top, bridge, between = node_matrix(parameters)
    charge = 1e-16
    determinant = top * bridge - between**2
    top_step, bridge_step = charge * bridge / determinant, charge * between / determinant
    on_top, on_bridge = charges(parameters, top_step, bridge_step)
    assert on_top == pytest.approx(charge)
    assert on_bridge == pytest.approx(0, abs=1e-30)


def test_charge_signs():
    # T and B stepping down lost charge; T stepping up across a decision
    # means the comparator gave charge, so comparator_charge is negative.
    parameters, _ = derive(made_up_figures(top_step=-1e-4, bridge_step=-2e-3), 1.2, 0.9)
    top, bridge, between = node_matrix(parameters)
    assert parameters["reset_charge_top"] == pytest.approx(top * -1e-4 - between * -2e-3)
    assert parameters["reset_charge_bridge"] == pytest.approx(bridge * -2e-3 - between * -1e-4)
    assert parameters["reset_charge_bridge"] < 0
    assert parameters["comparator_charge"] == pytest.approx(-top * 4e-6)


# ----------------------------------------------------------------------------
# Drawn sizes
# ----------------------------------------------------------------------------

def test_mim_size_in_either_order():
    text = ("xbridge  top  bridge  sky130_fd_pr__cap_mim_m3_1  w=4  l=4.5\n"
            "X9 bridge vss sky130_fd_pr__cap_mim_m3_1 l=3 w=5\n")
    assert mim_size(text, "top", "bridge", "text") == (4.0, 4.5)
    assert mim_size(text, "bridge", "vss", "text") == (5.0, 3.0)
    with pytest.raises(ParameterError, match="0 MIMs from top to vss"):
        mim_size(text, "top", "vss", "text")


def test_lone_sizes_follow_the_drawn_array(tmp_path):
    drawn = ARRAY.read_text()
    bridge = mim_size(drawn, "top", "bridge", ARRAY)
    term = mim_size(drawn, "bridge", "vss", ARRAY)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* dac_array, extracted by Magic\n"
                       f"X112 top bridge sky130_fd_pr__cap_mim_m3_1 l={bridge[1]} w={bridge[0]}\n"
                       f"X107 bridge vss sky130_fd_pr__cap_mim_m3_1 l={term[1]} w={term[0]}\n")
    assert lone_sizes(netlist) == {"bridge_w": bridge[0], "bridge_l": bridge[1],
                                   "term_w": term[0], "term_l": term[1]}
    netlist.write_text(netlist.read_text().replace(f"l={bridge[1]}", f"l={bridge[1] + 0.5}"))
    with pytest.raises(ParameterError, match="bridge capacitor"):
        lone_sizes(netlist)
