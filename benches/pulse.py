"""Pulse bench: trim table on pg_core, each polarity fired from the asleep state"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from squelchtap import bench, pulse
from squelchtap.bench import say


def run(context):
    # Run the whole trim table at a corner, and only the chosen code and its
    # neighbours in a mismatch sample
    if context.seed:
        say(f"{context.corner}: mismatch sample {context.seed}, codes around the predicted one")
        results, code = pulse.choose(context, "sample", with_gates=True)
    else:
        results, code = pulse.full_search(context)
    pulse.report(results, code)


if __name__ == "__main__":
    bench.main(run)
