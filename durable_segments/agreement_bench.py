# ----------------------------------------------------------------------------
# agreement_bench.py   model against transistors at the nine DC inputs
# ----------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from durable_segments import block_parameters, spice
from durable_segments.agreement import compare
from durable_segments.cli import environment, report
from durable_segments.measure import measure_file
from durable_segments.model import Model

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "adc.sp"


def transistors(folder, header, netlist, pdk_root, vdd):
    spice.run(folder, "adc", spice.deck(DECK, header, netlist, pdk_root))
    return measure_file(folder / "adc_wave.txt", vdd)


def produce():
    folder = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    pdk_root = environment("PDK_ROOT")
    vdd = float(environment("SIGNOFF_VDD"))

    # The transistor run is the long one, so the block simulations that set
    # the model's parameters run beside it.
    with ThreadPoolExecutor(max_workers=2) as pool:
        whole = pool.submit(transistors, folder / "transistors", header, netlist, pdk_root, vdd)
        blocks = pool.submit(block_parameters.simulate, folder / "parameters", header, netlist,
                             pdk_root)
        result = whole.result()
        parameters = blocks.result()

    model = Model(parameters, folder / "model")
    _, model_records = model.convert([record.vin for record in result.conversions])
    comparison, model_lsb, trip = compare(result, model_records,
                                          parameters["comparator_offset"])

    lines = [("max_error_lsb", f"{comparison.largest:.6g}"),
             ("worst_input", str(comparison.worst)),
             ("threshold_mv", f"{comparison.theta * 1e3:.6g}"),
             ("bracket_low_mv", f"{trip.bracket[0] * 1e3:.6g}"),
             ("bracket_high_mv", f"{trip.bracket[1] * 1e3:.6g}"),
             ("model_trip_mv", f"{trip.model * 1e3:.6g}"),
             ("trip_from_low_lsb", f"{trip.from_ends_lsb[0]:.6g}"),
             ("trip_from_high_lsb", f"{trip.from_ends_lsb[1]:.6g}"),
             ("trip_error_lsb", f"{trip.error_lsb:.6g}"),
             ("lsb_t_transistors_uv", f"{result.lsb_t * 1e6:.6g}"),
             ("lsb_t_model_uv", f"{model_lsb * 1e6:.6g}")]
    for index, (transistor, model_record) in enumerate(zip(result.conversions, model_records)):
        lines += [(f"code_transistors_{index}", str(transistor.code)),
                  (f"code_model_{index}", str(model_record.code)),
                  (f"difference_{index}_lsb", f"{comparison.differences[index]:.6g}")]
    return "".join(f"{name} = {value}\n" for name, value in lines)


def main():
    return report("agreement_bench", produce)


if __name__ == "__main__":
    sys.exit(main())
