# ----------------------------------------------------------------------------
# spice.py   bench decks run by command benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
STD_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

START_UP = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""


class SpiceError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def expand(path, pdk_root):
    """Inline the project's own includes and point the kit's at $PDK_ROOT."""
    lines = []
    for line in Path(path).read_text().splitlines():
        include = re.match(r"^\.include\s+(\S+)", line)
        if include and include.group(1).endswith(STD_CELLS):
            lines.append(f".include {pdk_root}/sky130A/{STD_CELLS}")
        elif include and not include.group(1).startswith("/"):
            lines.extend(expand(ROOT / include.group(1), pdk_root))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def deck(path, header, netlist, pdk_root):
    """A bench deck with signoff's header (models, corner, options) and the
    configured netlists of the leaf blocks after its title line."""
    title, *body = expand(path, pdk_root)
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(folder, name, text):
    """Run one deck in batch mode on one thread; return its standard output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(START_UP)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode}, see {folder}/{name}.log")
    for line in result.stdout.splitlines():
        if re.match(r"^\s*Error\b", line):
            raise SpiceError(f"ngspice: {line.strip()}, see {folder}/{name}.log")
    return result.stdout
