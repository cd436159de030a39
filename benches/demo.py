"""One whole-circuit event at a given trim code, without a search"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from squelchtap import bench, event, measure
from squelchtap.bench import figure, say

AFTER = 40e-9


def run(context, code):
    first = event.REQUESTS[0]
    say(f"{context.corner}: one positive request at code {code}")
    context.simulate("event", event.top_deck(context, code, [first], first[0] + AFTER))
    table = measure.read_table(context.folder / "event.txt")
    time = measure.column(table, "time")
    diff = measure.column(table, "v(loadp)") - measure.column(table, "v(loadn)")
    part_time, part = measure.window(time, diff, first[0], first[0] + AFTER)
    figure("trim_code", code)
    figure("demo_pp_mv", 1e3 * measure.peak_to_peak(part))
    figure("demo_psd_peak_ghz", measure.psd_peak(part_time, part)[0])


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="one event at a fixed trim code")
    parser.add_argument("--code", type=int, required=True, choices=range(8))
    code = parser.parse_args().code
    bench.main(lambda context: run(context, code))
