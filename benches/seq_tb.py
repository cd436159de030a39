"""Sequencer testbench in Icarus around the real-number pulse model"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from squelchtap import bench, icarus, model
from squelchtap.bench import BenchError, say

TOP = "seq_tb"
SOURCES = [ROOT / "model/seq_tb.sv", ROOT / "model/pulse_model.sv", ROOT / "rtl/sequencer.sv"]
FIGURES = ["failures", "checks", "worst_req_to_fire_ns"]
TIMEOUT_S = 300

PARAMETERS = model.PARAMETERS
CODE = 4


def model_parameters(context):
    """Pulse model parameters from the block benches at the typical corner and the middle trim code."""
    return model.characterise(context, CODE)


def run(context):
    parameters = model_parameters(context)
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"model parameters lack {', '.join(missing)}")
    for name in PARAMETERS:
        say(f"model {name} = {parameters[name]:g}")

    # Compile and run the bench
    compiled = icarus.compile_bench(context.folder, TOP, SOURCES, {name: float(parameters[name]) for name in PARAMETERS})
    text = icarus.run_bench(context.folder, compiled, TOP, TIMEOUT_S)
    values, failed = icarus.read_output(text, TOP, FIGURES, ["FAIL"])

    # Hold the counts to the listed failures
    if int(values["checks"]) <= 0:
        raise BenchError(f"{TOP} made no checks")
    if len(failed) != int(values["failures"]):
        raise BenchError(f"{TOP} listed {len(failed)} failures but counted {values['failures']}")
    icarus.print_figures(values)


if __name__ == "__main__":
    bench.main(run)
