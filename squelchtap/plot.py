"""Plots of bench runs"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure  # noqa: E402

RUNS = Path("build/signoff")


def newest(pattern):
    """The newest run file of a bench that signoff sim or run left behind."""
    found = sorted(RUNS.rglob(pattern), key=lambda path: path.stat().st_mtime)
    if not found:
        raise measure.MeasureError(f"no {pattern} under {RUNS}; run the bench first")
    return found[-1]


def event(source, target):
    table = measure.read_table(source)
    time = 1e9 * measure.column(table, "time")
    diff = measure.column(table, "v(loadp)") - measure.column(table, "v(loadn)")
    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    axes[0].plot(time, measure.column(table, "v(req)"), label="req")
    axes[0].plot(time, measure.column(table, "v(busy)"), label="busy")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")
    axes[1].plot(time, 1e3 * diff)
    axes[1].set_ylabel("vdiff (mV)")
    axes[2].plot(time, -1e6 * measure.column(table, "i(vsupply)"))
    axes[2].set_ylabel("supply (uA)")
    axes[2].set_xlabel("time (ns)")
    figure.suptitle(f"squelchtap event bench, schematic ({source.parent.name})")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"plot written to {target}")


def pulse(source, target):
    table = measure.read_table(source)
    time = 1e9 * measure.column(table, "time")
    diff = measure.column(table, "v(loadp)") - measure.column(table, "v(loadn)")
    figure, axes = plt.subplots(2, 1, figsize=(8, 5))
    axes[0].plot(time, 1e3 * diff)
    axes[0].set_xlabel("time (ns)")
    axes[0].set_ylabel("vdiff (mV)")
    seconds = measure.column(table, "time")
    for start, label in ((0.0, "positive"), (5e-9, "negative")):
        part_time, part = measure.window(seconds, diff, start + 0.5e-9, start + 4.5e-9)
        freq, power = measure.spectrum(part_time, part)
        keep = freq <= 12e9
        axes[1].plot(freq[keep] / 1e9, 10 * np.log10(power[keep] / power.max() + 1e-12), label=label)
    axes[1].set_ylim(-30, 1)
    axes[1].set_xlabel("frequency (GHz)")
    axes[1].set_ylabel("PSD (dB)")
    axes[1].legend()
    figure.suptitle(f"squelchtap pulse bench, schematic ({source.parent.name}, {source.stem})")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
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
            pulse(args.source or newest("pulse_code4.txt"), args.target)
    except measure.MeasureError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
