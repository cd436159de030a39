"""Requests just after busy falls, whole circuit"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from squelchtap import bench, rerequest

if __name__ == "__main__":
    bench.main(rerequest.run)
