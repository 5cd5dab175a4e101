# ----------------------------------------------------------------------------
# calibration_bench.py   identification, trim yield and SNDR at one corner
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from durable_segments.calibration import calibrate
from durable_segments.cli import environment
from durable_segments.tester import read_parameters

ESTIMATE = "note: sndr_db is an estimate, the comparator noise comes from .noise"


def print_figures(parameters, folder, draws=200):
    """Run the calibration draws on one parameter set and print the figures."""
    figures = calibrate(parameters, folder, draws)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(ESTIMATE)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m durable_segments.calibration_bench",
                                     description="Calibration figures of the model. Without "
                                                 "--parameters the model takes its parameters "
                                                 "from block simulations at the corner.")
    parser.add_argument("--parameters", help="model parameter file instead of block simulations")
    parser.add_argument("--folder", help="working folder (default $SIGNOFF_DIR)")
    parser.add_argument("--draws", type=int, default=200)
    arguments = parser.parse_args(argv)

    try:
        folder = Path(arguments.folder or environment("SIGNOFF_DIR"))
        if arguments.parameters:
            parameters = read_parameters(arguments.parameters)
            print(f"note: parameters from {arguments.parameters}, not from block simulations")
        else:
            # block simulations at the corner
            from durable_segments import block_parameters
            parameters = block_parameters.simulate(folder, environment("SIGNOFF_HEADER"),
                                                   environment("SIGNOFF_NETLIST"),
                                                   environment("PDK_ROOT"))
        print_figures(parameters, folder / "calibration", arguments.draws)
    except (ImportError, OSError, ValueError) as error:
        print(f"calibration_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
