# ----------------------------------------------------------------------------
# block_parameters.py   model parameters from block simulations
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from durable_segments.cli import environment, report
from durable_segments import spice
from durable_segments import noise_bench

ROOT     = Path(__file__).resolve().parents[1]
BENCHES  = ROOT / "benches"
ARRAY    = ROOT / "blocks" / "dac_array.sp"
PARALLEL = 2

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

NOISE_LABEL = ("comparator_noise is an estimate from .noise at frozen operating points, "
               "as ngspice has no periodic noise analysis")

# plates with their unit counts, main array on T and sub-DAC on B
MAIN_PLATES = {**{f"seg{index}": 4 for index in range(15)}, "b5": 2, "b4": 1}
SUB_PLATES  = {"sub3": 8, "sub2": 4, "sub1": 2, "sub0": 1}


class ParameterError(ValueError):
    pass


def unit_names(plates):
    return [f"unit_{plate}_{unit}" for plate, units in plates.items() for unit in range(units)]


NAMES = ("vref", "vcm", *unit_names(MAIN_PLATES), *unit_names(SUB_PLATES),
         "c_bridge", "c_coupling", "c_term", "c_top", "c_node_b",
         "comparator_offset", "comparator_charge", "comparator_noise",
         "reset_charge_top", "reset_charge_bridge")


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def check(parameters, where):
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ParameterError(f"{where}: no {', '.join(missing)}")
    unknown = [name for name in parameters if name not in NAMES]
    if unknown:
        raise ParameterError(f"{where}: unknown {', '.join(unknown)}")
    for name in NAMES:
        if not math.isfinite(parameters[name]):
            raise ParameterError(f"{where}: {name} is not finite ({parameters[name]})")


def write(path, parameters, notes=()):
    """Write every parameter as 'name = value', notes as comments above."""
    check(parameters, path)
    lines = [f"# {note}" for note in notes]
    lines += [f"{name:<22} = {float(parameters[name]):.10g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Every parameter of a 'name = value' file; anything else is refused."""
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        where = f"{path}:{number}"
        match = FIGURE.fullmatch(text)
        if not match:
            raise ParameterError(f"{where}: not a 'name = value' line: {text!r}")
        name, value = match.groups()
        if name not in NAMES:
            raise ParameterError(f"{where}: unknown parameter {name}")
        if name in parameters:
            raise ParameterError(f"{where}: {name} given twice")
        if not NUMBER.fullmatch(value):
            if value.lower().lstrip("+-") in ("nan", "inf", "infinity"):
                raise ParameterError(f"{where}: {name} is not finite ({value})")
            raise ParameterError(f"{where}: {name} is not a number: {value!r}")
        parameters[name] = float(value)
    check(parameters, path)
    return parameters


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def plate_figures(node, plates):
    return [f"{node}_{plate}" for plate in plates]


ALL_PLATES = [*MAIN_PLATES, *SUB_PLATES]
CAPACITANCES = [*plate_figures("top", ALL_PLATES), "top_bridge", "top_total",
                *plate_figures("bridge", ALL_PLATES), "bridge_top", "bridge_total"]

# name: deck, figures it must print
DECKS = {
    "comparator": ("parameters_comparator.sp",
                   ["comparator_offset", "comparator_offset_code50", "comparator_offset_code957",
                    "top_step_above", "bridge_step_above",
                    "top_step_below", "bridge_step_below", "top_step_idle", "bridge_step_idle"]),
    "array":      ("parameters_array.sp", [*CAPACITANCES, "lone_bridge", "lone_term"]),
    "top":        ("parameters_top.sp", CAPACITANCES),
    "reset":      ("parameters_reset.sp", ["top_step", "bridge_step"]),
    "noise":      ("comparator_noise.sp", ["noise_uv"]),
}


def header_parameter(header, name):
    values = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", Path(header).read_text(), re.M | re.I)
    if len(values) != 1 or not NUMBER.fullmatch(values[0]):
        raise ParameterError(f"{header} sets {name} {len(values)} times, not once as a number")
    return float(values[0])


def mim_size(text, first, second, where):
    """w and l of the MIM from node first to node second in a netlist."""
    pattern = rf"^x\S*\s+{first}\s+{second}\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$"
    found = re.findall(pattern, text, re.M | re.I)
    if len(found) != 1:
        raise ParameterError(f"{where} holds {len(found)} MIMs from {first} to {second}, not one")
    size = dict(re.findall(r"\b([wl])\s*=\s*(\S+)", found[0]))
    if set(size) != {"w", "l"}:
        raise ParameterError(f"{where}: no w and l on the MIM from {first} to {second}")
    return float(size["w"]), float(size["l"])


def lone_sizes(netlist):
    """Drawn sizes of Cb and Ct, which the simulated array must hold too."""
    drawn = ARRAY.read_text()
    simulated = Path(netlist).read_text()
    sizes = {}
    for name, nodes in (("bridge", ("top", "bridge")), ("term", ("bridge", "vss"))):
        size = mim_size(drawn, *nodes, ARRAY)
        if mim_size(simulated, *nodes, netlist) != size:
            raise ParameterError(f"the {name} capacitor of {ARRAY} (w, l = {size}) is not in {netlist}")
        sizes[f"{name}_w"], sizes[f"{name}_l"] = size
    return sizes


def array_view(netlist):
    extracted = re.search(r"^\*\s*dac_array, extracted", Path(netlist).read_text(), re.M)
    return "extracted" if extracted else "schematic"


def deck(name, header, netlist, pdk_root, values=None):
    if name == "noise":
        return noise_bench.deck(header, netlist, pdk_root, values)
    return spice.deck(BENCHES / DECKS[name][0], header, netlist, pdk_root, values)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(folder, name, text):
    """Run one deck in folder and return the figures that it must print."""
    log_file = folder / f"parameters_{name}_run.log"
    try:
        output = spice.run(folder, f"parameters_{name}_run", text)
    except spice.SpiceError as error:
        raise ParameterError(str(error)) from error
    printed = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and NUMBER.fullmatch(match.group(2)):
            printed[match.group(1)] = float(match.group(2))
    wanted = DECKS[name][1]
    missing = [figure for figure in wanted if figure not in printed]
    if missing:
        raise ParameterError(f"{name} printed no {', '.join(missing)}, see {log_file}")
    return {figure: printed[figure] for figure in wanted}


def run_all(folder, texts):
    """Every deck, at most PARALLEL at once, longest first."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {name: pool.submit(run, folder, name, text) for name, text in texts.items()}
        return {name: future.result() for name, future in futures.items()}


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def capacitances(array, top):
    """Units and node capacitances from the array and the core in hold."""
    parameters = {}
    for plate, units in MAIN_PLATES.items():
        for unit in range(units):
            parameters[f"unit_{plate}_{unit}"] = array[f"top_{plate}"] / units
    for plate, units in SUB_PLATES.items():
        for unit in range(units):
            parameters[f"unit_{plate}_{unit}"] = array[f"bridge_{plate}"] / units

    # Cb and Ct as lone MIMs, the wiring beside them apart
    parameters["c_bridge"] = array["lone_bridge"]
    parameters["c_coupling"] = array["top_bridge"] - array["lone_bridge"]
    parameters["c_term"] = array["lone_term"]

    # rest of T and B in the core, each less its own plates and the bridge
    main = sum(top[f"top_{plate}"] for plate in MAIN_PLATES)
    sub = sum(top[f"bridge_{plate}"] for plate in SUB_PLATES)
    parameters["c_top"] = top["top_total"] - main - top["top_bridge"]
    parameters["c_node_b"] = top["bridge_total"] - sub - top["bridge_top"] - array["lone_term"]
    return parameters


def node_matrix(parameters):
    """T's and B's whole capacitances and the one between them."""
    between = parameters["c_bridge"] + parameters["c_coupling"]
    main = sum(parameters[name] for name in unit_names(MAIN_PLATES))
    sub = sum(parameters[name] for name in unit_names(SUB_PLATES))
    top = main + between + parameters["c_top"]
    bridge = sub + between + parameters["c_term"] + parameters["c_node_b"]
    return top, bridge, between


def charges(parameters, top_step, bridge_step):
    """Charges on floating T and B that move them by the two steps.

    T and B are coupled through the bridge, so each charge takes both steps.
    """
    top, bridge, between = node_matrix(parameters)
    return top * top_step - between * bridge_step, bridge * bridge_step - between * top_step


def derive(figures, vref, vcm):
    """The whole parameter set, and notes on how it was reached, from the deck figures."""
    array, top, comparator = figures["array"], figures["top"], figures["comparator"]
    parameters = {"vref": vref, "vcm": vcm, **capacitances(array, top)}

    # decision: the mean of both outcomes, less the leakage drift
    top_step = (comparator["top_step_above"] + comparator["top_step_below"]) / 2 \
        - comparator["top_step_idle"]
    bridge_step = (comparator["bridge_step_above"] + comparator["bridge_step_below"]) / 2 \
        - comparator["bridge_step_idle"]
    on_top, on_bridge = charges(parameters, top_step, bridge_step)
    parameters["comparator_offset"] = comparator["comparator_offset"]
    parameters["comparator_charge"] = -on_top
    parameters["comparator_noise"] = figures["noise"]["noise_uv"] * 1e-6

    reset = figures["reset"]
    parameters["reset_charge_top"], parameters["reset_charge_bridge"] = \
        charges(parameters, reset["top_step"], reset["bridge_step"])

    main = sum(array[f"top_{plate}"] for plate in MAIN_PLATES)
    sub = sum(array[f"bridge_{plate}"] for plate in SUB_PLATES)
    notes = [
        f"array alone: T to held nodes {array['top_total'] - main - array['top_bridge']:.6g} F, "
        f"B to held nodes less Ct {array['bridge_total'] - sub - array['bridge_top'] - array['lone_term']:.6g} F",
        f"trip point {comparator['comparator_offset_code50']:.6g} V with the plates of code 50, "
        f"{comparator['comparator_offset_code957']:.6g} V with those of code 957, mean taken",
        f"decision: T step {comparator['top_step_above']:.4g} V above the trip point, "
        f"{comparator['top_step_below']:.4g} V below, {comparator['top_step_idle']:.4g} V idle; "
        f"charge left on B {on_bridge:.4g} C",
        f"reset: T step {reset['top_step']:.6g} V, B step {reset['bridge_step']:.6g} V",
    ]
    return parameters, notes


def simulate(folder, header, netlist, pdk_root):
    """Model parameters (name: value in F, V or C) at the corner of header."""
    parameters, _ = simulate_with_notes(folder, header, netlist, pdk_root)
    return parameters


def simulate_with_notes(folder, header, netlist, pdk_root):
    folder = Path(folder)
    vref = header_parameter(header, "vref")
    vcm = header_parameter(header, "vcm")
    sizes = lone_sizes(netlist)
    texts = {name: deck(name, header, netlist, pdk_root, sizes if name == "array" else None)
             for name in DECKS}
    parameters, notes = derive(run_all(folder, texts), vref, vcm)
    check(parameters, "block simulations")
    return parameters, [f"dac_array {array_view(netlist)}, other blocks schematic", *notes]


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------

def produce():
    folder = Path(environment("SIGNOFF_DIR"))
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else folder / "model_parameters.txt"
    start = time.monotonic()
    parameters, notes = simulate_with_notes(folder, environment("SIGNOFF_HEADER"),
                                            environment("SIGNOFF_NETLIST"), environment("PDK_ROOT"))
    seconds = time.monotonic() - start
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    write(target, parameters, [f"model parameters at corner {corner}, written by "
                               "durable_segments.block_parameters from block simulations",
                               *notes, NOISE_LABEL, f"simulated in {seconds:.0f} s"])
    print(f"block_parameters: {target} written in {seconds:.0f} s", file=sys.stderr)
    lines = [f"{name} = {parameters[name]:.10g}" for name in NAMES]
    return "\n".join([f"model parameters from block simulations: {notes[0]}", *lines,
                      NOISE_LABEL]) + "\n"


def main():
    return report("block_parameters", produce)


if __name__ == "__main__":
    sys.exit(main())
