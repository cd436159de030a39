"""Pulse bench: trim search on pg_core, both polarities"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from squelchtap import bench, pulse


def run(context):
    results, chosen = pulse.search(context)
    pulse.report(results, chosen)


if __name__ == "__main__":
    bench.main(run)
