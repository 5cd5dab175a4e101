# ----------------------------------------------------------------------------
# noise_bench.py   comparator noise estimate on the simulated netlist
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

from durable_segments import spice
from durable_segments.cli import environment, report

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "comparator_noise.sp"

# the deck's instance of the comparator and the pair's gate nets
INSTANCE = "xdut"
GATES    = {"pair_p": "gate_p", "pair_n": "gate_n"}
PAIR     = re.compile(r"^let (pair_[pn]) = .*$", re.M)


class BenchError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Pair devices
# ----------------------------------------------------------------------------

def subcircuit(text, name):
    """Device lines of one subcircuit, continuation lines joined."""
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    lines = []
    for line in found.group(0).splitlines()[1:-1]:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def pair_devices(text):
    """Names of the comparator's MOSFETs by gate net, and their summed width.

    A kit MOSFET is an X line: name, drain, gate, source, body, model."""
    devices = {net: [] for net in GATES.values()}
    widths = {net: 0.0 for net in GATES.values()}
    for line in subcircuit(text, "comparator"):
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        model = fields[5].lower()
        gate = fields[2].lower()
        if not model.startswith("sky130_fd_pr__nfet") or gate not in devices:
            continue
        width = re.search(r"\bw\s*=\s*([0-9.eE+-]+)", line)
        if not width:
            raise BenchError(f"no w on the pair device {fields[0]}")
        devices[gate].append((fields[0].lower(), model))
        widths[gate] += float(width.group(1))
    for net, found in devices.items():
        if not found:
            raise BenchError(f"the comparator has no nfet with its gate on {net}")
    if abs(widths["gate_p"] - widths["gate_n"]) > 1e-6 * widths["gate_p"]:
        raise BenchError(f"the pair's widths differ: {widths}")
    return devices, widths


def pair_lines(text):
    """The deck's two let lines, one noise power sum for each side."""
    devices, _ = pair_devices(text)
    lines = {}
    for name, net in GATES.items():
        terms = [f"onoise.m.{INSTANCE}.{device}.m{model}^2" for device, model in devices[net]]
        lines[name] = f"let {name} = " + " + ".join(terms)
    return lines


def deck(header, netlist, pdk_root, values=None):
    """The noise deck with its pair sums written from the netlist."""
    lines = pair_lines(Path(netlist).read_text())
    text = spice.deck(DECK, header, netlist, pdk_root, values)
    written, count = PAIR.subn(lambda match: lines[match.group(1)], text)
    if count != len(GATES):
        raise BenchError(f"{DECK} holds {count} pair lines, not {len(GATES)}")
    return written


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def produce():
    folder = Path(environment("SIGNOFF_DIR"))
    text = deck(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                environment("PDK_ROOT"))
    output = spice.run(folder, "comparator_noise_run", text)
    figures = re.findall(r"^(\w+)\s*=\s*(\S+)$", output, re.M)
    if not any(name == "noise_lsb" for name, _ in figures):
        raise BenchError(f"ngspice printed no noise_lsb, see {folder}/comparator_noise_run.log")
    return "".join(f"{name} = {value}\n" for name, value in figures)


def main():
    return report("noise_bench", produce)


if __name__ == "__main__":
    sys.exit(main())
