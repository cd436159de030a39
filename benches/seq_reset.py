"""Reset test of the synthesized sequencer in Icarus"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from squelchtap import bench, icarus
from squelchtap.bench import BenchError, say

TOP = "seq_reset_tb"
PREFIX = "seq_reset"
NETLIST = ROOT / "build/seq/sequencer.v"
SOURCES = [ROOT / "model/seq_reset_tb.sv", NETLIST]
FIGURES = ["unknown_outputs", "checks"]
TIMEOUT_S = 120


def run(context):
    # Check that the simulated netlist is the one converted to SPICE
    if not NETLIST.is_file():
        raise BenchError(f"{NETLIST} is missing; run make build/seq/sequencer.v")
    count = icarus.compare_instances(NETLIST.read_text(), context.cells_text(), str(NETLIST), str(context.netlist))
    say(f"{count} cell instances of {NETLIST.name} match {context.netlist}")

    # Compile and run the reset test
    compiled = icarus.compile_bench(context.folder, TOP, SOURCES)
    text = icarus.run_bench(context.folder, compiled, PREFIX, TIMEOUT_S)
    values, unknown = icarus.read_output(text, PREFIX, FIGURES, ["UNKNOWN"])
    if int(values["checks"]) <= 0:
        raise BenchError(f"{PREFIX} made no checks")
    if len(unknown) != int(values["unknown_outputs"]):
        raise BenchError(f"{PREFIX} listed {len(unknown)} unknown outputs but counted {values['unknown_outputs']}")
    icarus.print_figures(values)


if __name__ == "__main__":
    bench.main(run)
