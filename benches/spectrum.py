"""Long record of a random-polarity pulse train through the model"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from squelchtap import bench, spectrum

if __name__ == "__main__":
    bench.main(spectrum.run)
