"""Routed sequencer bench: the OpenROAD flow, its route and its slack at the slow and fast corners"""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from squelchtap.bench import ROOT, BenchError, figure, say

CORNERS = ("slow", "fast")
CLOCK_PORTS = [("clk", "INPUT")]
CLOCK_PINS = [("clock_gate/A", "INPUT")]


def read_report(path):
    """Lines of the routed design's report, as a list of fields under each key."""
    if not path.is_file():
        raise BenchError(f"the flow wrote no report {path}")
    entries = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields:
            entries.setdefault(fields[0], []).append(fields[1:])
    return entries


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}") from None
    if value != value or abs(value) > 1e6:
        raise BenchError(f"{what} is out of range: {text!r}")
    return value


def corner_slack(entries, key):
    slacks = {fields[0]: number(fields[1], f"{key} at {fields[0]}") for fields in entries.get(key, []) if len(fields) == 2}
    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise BenchError(f"the report gives no {key} at {', '.join(missing)}")
    return slacks


def single(entries, key):
    values = entries.get(key, [])
    if len(values) != 1 or len(values[0]) != 1:
        raise BenchError(f"the report gives no single {key}")
    return number(values[0][0], key)


def route_metric(work):
    """Violations left by the last detailed route, as the flow's metrics record them."""
    path = work / "logs/sky130hd/sequencer/base/5_2_route.json"
    if not path.is_file():
        raise BenchError(f"the flow wrote no route metrics {path}")
    metrics = json.loads(path.read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise BenchError(f"{path} holds no detailedroute__route__drc_errors")
    return int(metrics["detailedroute__route__drc_errors"])


def run():
    if "SIGNOFF_DIR" not in os.environ:
        raise BenchError("run this bench through signoff sim or signoff run; SIGNOFF_DIR not set")
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow"

    # Run the flow and its query
    say(f"seq_flow: running flow/run.sh into {work}")
    start = time.monotonic()
    done = subprocess.run([str(ROOT / "flow/run.sh"), str(work)], cwd=ROOT, stdout=sys.stderr)
    minutes = (time.monotonic() - start) / 60
    if done.returncode != 0:
        raise BenchError(f"flow/run.sh failed (exit {done.returncode}) after {minutes:.1f} min")
    say(f"seq_flow: flow and query took {minutes:.1f} min")
    entries = read_report(work / "routed.rpt")

    # Check that only the clock gate sees clk
    ports = [tuple(fields) for fields in entries.get("clk_port", [])]
    pins = [tuple(fields) for fields in entries.get("clk_pin", [])]
    say(f"seq_flow: clk net ports {ports}, sinks {pins}")
    if ports != CLOCK_PORTS or pins != CLOCK_PINS:
        raise BenchError(f"the clk net must join the port clk to clock_gate/A alone, not {ports + pins}")

    # Check the supplies of every cell
    open_supplies = single(entries, "open_supply_pins")
    if open_supplies:
        raise BenchError(f"{open_supplies:.0f} supply pins are left unconnected")

    # Gather the figures
    markers = int(single(entries, "route_markers"))
    violations = max(markers, route_metric(work))
    setup = corner_slack(entries, "setup_slack")
    hold = corner_slack(entries, "hold_slack")
    for corner in CORNERS:
        say(f"seq_flow: {corner}: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns")
    say(f"seq_flow: {single(entries, 'cells'):.0f} cells, {single(entries, 'cell_area_um2'):.1f} um2 without taps and fill")

    print(f"route_violations = {violations}", flush=True)
    figure("setup_slack_ns", min(setup.values()))
    figure("hold_slack_ns", min(hold.values()))


if __name__ == "__main__":
    try:
        run()
    except (BenchError, OSError, json.JSONDecodeError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
