"""Event bench: trim search on pg_core, then the whole circuit with the sequencer netlist"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from squelchtap import bench, event

if __name__ == "__main__":
    bench.main(event.run)
