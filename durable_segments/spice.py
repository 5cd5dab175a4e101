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
set numdgt=10
"""

# A co-simulation that cannot load its design only warns, and the deck then
# runs on with the logic's outputs stuck, so that is an error too.
ERROR = re.compile(r"^(Error|Warning from checkvalid|.*mismatched XSPICE/co-simulator"
                   r"|.*Unable to open input file)", re.M)

# A file of the project named in a deck as $ROOT/path
PROJECT_FILE = re.compile(r"\$ROOT/([\w./-]+)")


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
            lines.append(line)
    return lines


def deck(path, header, netlist, pdk_root, values=None):
    """A bench deck with signoff's header (models, corner, options), the
    configured netlists of the leaf blocks and any parameter values after its
    title line."""
    title, *body = expand(path, pdk_root)
    lines = [title, f".include {header}", f".include {netlist}"]
    if values:
        lines.append(".param " + " ".join(f"{key}={value}" for key, value in values.items()))
    return "\n".join([*lines, *body]) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(folder, name, text):
    """Run one deck in batch mode on one thread; return what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_file = folder / f"{name}.sp"
    log_file = folder / f"{name}.log"

    # ngspice lowercases the netlist, quoted paths too, so a project file is
    # linked into the run folder under a lowercase name and named from there.
    # Two files under one such name (blocks/sampler.sp and benches/sampler.sp)
    # would share one link, so that is an error.
    targets = {}

    def link(match):
        target = ROOT / match.group(1)
        linked = folder / target.name.lower()
        if targets.setdefault(linked.name, target) != target:
            raise SpiceError(f"{name}: {targets[linked.name]} and {target} would both be "
                             f"linked as {linked.name}")
        linked.unlink(missing_ok=True)
        linked.symlink_to(target)
        return f"./{linked.name}"

    deck_file.write_text(PROJECT_FILE.sub(link, text))
    (folder / ".spiceinit").write_text(START_UP)
    result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=folder, capture_output=True,
                            text=True, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    output = result.stdout + result.stderr
    log_file.write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {name}, see {log_file}")
    error = ERROR.search(output)
    if error:
        line = output[error.start():].splitlines()[0]
        raise SpiceError(f"{name}: {line.strip()}, see {log_file}")
    return output
