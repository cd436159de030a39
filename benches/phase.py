"""Phase bench: runt cutoff and request sweep on the whole circuit"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from squelchtap import bench, phase

if __name__ == "__main__":
    bench.main(phase.run)
