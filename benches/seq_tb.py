"""Sequencer testbench in Icarus around the real-number pulse model"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from squelchtap import bench, icarus
from squelchtap.bench import BenchError, say

TOP = "seq_tb"
SOURCES = [ROOT / "model/seq_tb.sv", ROOT / "model/pulse_model.sv", ROOT / "rtl/sequencer.sv"]
FIGURES = ["failures", "checks", "worst_req_to_fire_ns"]
TIMEOUT_S = 300

# Parameters of pulse_model that the block benches give
PARAMETERS = ["FIRE_TO_T1_PS", "SPACING1_PS", "SPACING2_PS", "RESET_PS", "TAP_PS", "EDGE_PS",
              "SUPPLY_V", "PULL_UP_OHM", "PULL_DOWN_OHM", "KEEPER_OHM", "LEG_F", "COUPLING_F"]

# Development stand-in for squelchtap.model.characterise(context, 4), which
# this branch does not have yet. No bench measured these values.
STAND_IN = {
    "FIRE_TO_T1_PS": 150.0, "SPACING1_PS": 100.0, "SPACING2_PS": 100.0, "RESET_PS": 100.0,
    "TAP_PS": 120.0, "EDGE_PS": 30.0, "SUPPLY_V": 1.75, "PULL_UP_OHM": 250.0, "PULL_DOWN_OHM": 250.0,
    "KEEPER_OHM": 5000.0, "LEG_F": 100e-15, "COUPLING_F": 2.4e-12,
}


def model_parameters(context):
    """Pulse model parameters from the block benches at the typical corner and trim code 4."""
    return dict(STAND_IN)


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
