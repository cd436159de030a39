"""Plots of bench runs"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure  # noqa: E402
from . import pulse as pulse_bench  # noqa: E402

RUNS = Path("build/signoff")


def newest(pattern):
    """The newest run file of a bench that signoff sim or run left behind."""
    found = sorted(RUNS.rglob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise measure.MeasureError(f"no {pattern} under {RUNS}; run the bench first")
    return found[-1]


def views(folder):
    """Which cells a run simulated as extracted layout and which as schematic, from its cell netlist."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no cell netlist to name the views from")
    extracted, schematic, logic = [], [], []
    for line in path.read_text().splitlines():
        words = line[1:].strip().split(",") if line.startswith("* ") else []
        name = words[0].strip() if words else ""
        if len(words) == 2 and "extracted" in words[1]:
            extracted.append(name)
        elif len(words) == 1 and name and " " not in name:
            (logic if name == "sequencer" else schematic).append(name)
    parts = []
    if extracted:
        parts.append(f"{', '.join(extracted)} extracted")
    if schematic:
        parts.append(f"{', '.join(schematic)} schematic")
    if logic:
        parts.append("sequencer synthesized")
    return "; ".join(parts) or "no cells named"


def event(source, target):
    table = measure.read_table(source)
    seconds = measure.column(table, "time")
    time = 1e9 * seconds
    diff = measure.column(table, "v(loadp)") - measure.column(table, "v(loadn)")
    figure = plt.figure(figsize=(11, 6))
    grid = figure.add_gridspec(3, 2, width_ratios=(2.2, 1))
    axes = [figure.add_subplot(grid[0, 0])]
    axes += [figure.add_subplot(grid[row, 0], sharex=axes[0]) for row in (1, 2)]
    axes[0].plot(time, measure.column(table, "v(req)"), label="req")
    axes[0].plot(time, measure.column(table, "v(busy)"), label="busy")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")
    axes[1].plot(time, 1e3 * diff)
    axes[1].set_ylabel("vdiff (mV)")
    axes[2].plot(time, -1e6 * measure.column(table, "i(vsupply)"))
    axes[2].set_ylabel("supply (uA)")
    axes[2].set_xlabel("time (ns)")

    # Zoom to about 1 ns around the first pulse
    peak = float(np.max(np.abs(diff)))
    start, stop = measure.clusters(seconds, diff, 0.3 * peak)[0]
    centre = measure.lobe_centre(*measure.window(seconds, diff, start - 0.3e-9, stop + 0.3e-9))
    near_time, near = measure.window(seconds, diff, centre - 0.5e-9, centre + 0.5e-9)
    zoom = figure.add_subplot(grid[:, 1])
    zoom.plot(1e12 * (near_time - centre), 1e3 * near)
    zoom.set_title(f"first pulse at {1e9 * centre:.2f} ns")
    zoom.set_xlabel("time from the largest lobe (ps)")
    zoom.set_ylabel("vdiff (mV)")
    zoom.grid(True, alpha=0.3)
    figure.suptitle(f"squelchtap event, {views(source.parent)}", fontsize=10)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"plot written to {target}")


def pulse(source, target):
    """Both polarities of one code; source is the positive pulse's table."""
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.6))

    # Show about 1 ns around each pulse, so the monocycle's shape can be read
    for label in pulse_bench.POLARITIES.values():
        path = source.with_name(source.name.replace("_positive", f"_{label}"))
        table = measure.read_table(path)
        part_time, part = pulse_bench.pulse_window(table)
        centre = measure.lobe_centre(part_time, part)
        near_time, near = measure.window(part_time, part, centre - 0.5e-9, centre + 0.5e-9)
        axis = axes[0] if label == "positive" else axes[1]
        axis.plot(1e12 * (near_time - centre), 1e3 * near)
        axis.set_title(f"{label} pulse")
        axis.set_xlabel("time from the largest lobe (ps)")
        axis.set_ylabel("vdiff (mV)")
        axis.grid(True, alpha=0.3)
        freq, power = measure.spectrum(part_time, part)
        keep = freq <= 12e9
        axes[2].plot(freq[keep] / 1e9, 10 * np.log10(power[keep] / power.max() + 1e-12), label=label)
    axes[2].axvspan(measure.BAND_LOW_GHZ, measure.BAND_HIGH_GHZ, color="0.9")
    axes[2].set_ylim(-30, 1)
    axes[2].set_xlabel("frequency (GHz)")
    axes[2].set_ylabel("PSD (dB)")
    axes[2].legend()
    figure.suptitle(f"squelchtap pulse bench, {views(source.parent)} ({source.parent.name})", fontsize=10)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)
    print(f"plot written to {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the newest run of a bench")
    parser.add_argument("bench", choices=["event", "pulse"])
    parser.add_argument("target", type=Path)
    parser.add_argument("--source", type=Path, help="table to plot (default: the newest run)")
    args = parser.parse_args(argv)
    try:
        if args.bench == "event":
            event(args.source or newest("event.txt"), args.target)
        else:
            pulse(args.source or newest("pulse_code*_positive.txt"), args.target)
    except measure.MeasureError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
