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


def event(source, target, view):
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
    figure.suptitle(f"squelchtap event bench, {view} ({source.parent.name})")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)
    print(f"plot written to {target}")


def pulse(source, target, view):
    table = measure.read_table(source)
    seconds = measure.column(table, "time")
    diff = measure.column(table, "v(loadp)") - measure.column(table, "v(loadn)")
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.6))

    # Show about 1 ns around each pulse, so the monocycle's shape can be read
    for start, label in ((0.0, "positive"), (pulse_bench.HALF, "negative")):
        part_time, part = measure.window(seconds, diff, start + pulse_bench.ARM_AT, start + pulse_bench.UNFIRE_AT)
        centre = measure.lobe_centre(part_time, part)
        near_time, near = measure.window(seconds, diff, centre - 0.5e-9, centre + 0.5e-9)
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
    figure.suptitle(f"squelchtap pulse bench, {view} ({source.parent.name}, {source.stem})")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)
    print(f"plot written to {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the newest run of a bench")
    parser.add_argument("bench", choices=["event", "pulse"])
    parser.add_argument("target", type=Path)
    parser.add_argument("--source", type=Path, help="table to plot (default: the newest run)")
    parser.add_argument("--view", default="schematic", choices=["schematic", "extracted"],
                        help="what the run simulated, for the title")
    args = parser.parse_args(argv)
    try:
        if args.bench == "event":
            event(args.source or newest("event.txt"), args.target, args.view)
        else:
            pulse(args.source or newest("pulse_code4.txt"), args.target, args.view)
    except measure.MeasureError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
