"""Asleep bench: supply current of each block with the clock running"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from squelchtap import asleep, bench

if __name__ == "__main__":
    bench.main(asleep.run)
