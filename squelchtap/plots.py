"""Datasheet plots of a sign-off run"""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import measure, plot  # noqa: E402
from . import pulse as pulse_bench  # noqa: E402
from . import event as event_bench  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CODE_LINE = re.compile(r"^(?:\w+: )?code (\d): (\d+)/(\d+) mVpp, PSD peak ([\d.]+)/([\d.]+) GHz")
SLOW_CORNER = "ss_cold"


def chosen_code(run, corner):
    """The trim code that the pulse bench chose at a corner, from its log."""
    log = run / "spec/pulse" / corner / "command.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no pulse bench log; give a folder of a whole sign-off run")
    found = re.search(r"^trim_code = (\d+)", log.read_text(), re.M)
    if not found:
        raise measure.MeasureError(f"{log}: no trim_code line")
    return int(found[1])


def trim_table(run, corner):
    """PSD peak of both polarities for each code, from the pulse bench log."""
    rows = {}
    for line in (run / "spec/pulse" / corner / "command.log").read_text().splitlines():
        found = CODE_LINE.match(line)
        if found:
            rows[int(found[1])] = (float(found[4]), float(found[5]))
    if len(rows) != 8:
        raise measure.MeasureError(f"{corner}: the pulse bench log gives {len(rows)} codes, not 8")
    return rows


def positive_pulse(run, corner):
    """The positive pulse at the chosen code, centred on its largest lobe."""
    code = chosen_code(run, corner)
    table = measure.read_table(run / "spec/pulse" / corner / pulse_bench.table_name("pulse", code, 0))
    return code, *pulse_bench.pulse_window(table)


def save(figure, target):
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)
    plt.close(figure)
    print(f"plots: wrote {target}")


def pulses(run, target, caption):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        code, time, diff = positive_pulse(run, corner)
        centre = measure.lobe_centre(time, diff)
        near_time, near = measure.window(time, diff, centre - 0.6e-9, centre + 0.6e-9)
        axes.plot(1e12 * (near_time - centre), 1e3 * near, label=f"{corner}, code {code}")
    axes.set_xlabel("time from the largest lobe (ps)")
    axes.set_ylabel("vdiff (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Positive pulse at the chosen code\n{caption}", fontsize=9)
    save(figure, target)


def spectra(run, target, caption):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        code, time, diff = positive_pulse(run, corner)
        freq, power = measure.spectrum(time, diff)
        keep = freq <= 12e9
        axes.plot(freq[keep] / 1e9, 10 * np.log10(power[keep] / power.max() + 1e-12), label=f"{corner}, code {code}")
    axes.axvspan(measure.BAND_LOW_GHZ, measure.BAND_HIGH_GHZ, color="0.9", label="3.1 to 5.0 GHz")
    axes.axhline(-10, color="0.5", linestyle=":")
    axes.set_ylim(-30, 1)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("PSD, normalised (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Spectrum of the positive pulse against the band\n{caption}", fontsize=9)
    save(figure, target)


def trim(run, target, caption):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        rows = trim_table(run, corner)
        codes = sorted(rows)
        worse = [max(rows[code], key=measure.band_distance) for code in codes]
        line, = axes.plot(codes, worse, marker="o", label=corner)
        chosen = chosen_code(run, corner)
        axes.plot([chosen], [worse[codes.index(chosen)]], marker="s", markersize=10, fillstyle="none",
                  color=line.get_color())
    axes.axhspan(measure.BAND_LOW_GHZ, measure.BAND_HIGH_GHZ, color="0.93")
    axes.axhline(measure.BAND_CENTRE_GHZ, color="0.5", linestyle=":")
    axes.set_xlabel("trim code")
    axes.set_ylabel("PSD peak, worse polarity (GHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Trim curve; squares mark the chosen code\n{caption}", fontsize=9)
    save(figure, target)


def wake(run, target, caption):
    folder = run / "spec/event" / SLOW_CORNER
    table = measure.read_table(folder / "event.txt")
    time = measure.column(table, "time")
    found = re.search(r"^request_phase_ns = ([-\d.eE+]+)", (folder / "command.log").read_text(), re.M)
    if not found:
        raise measure.MeasureError(f"{folder}/command.log: no request_phase_ns line")
    start = event_bench.requests_at(1e-9 * float(found[1]))[0][0] - 2e-9
    stop = start + 24e-9
    part_time, diff = measure.window(time, measure.column(table, "v(loadp)") - measure.column(table, "v(loadn)"),
                                     start, stop)
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.2), sharex=True)
    for name in ("req", "busy", "gclk"):
        _, value = measure.window(time, measure.column(table, event_bench.PROBES[name]), start, stop)
        axes[0].plot(1e9 * part_time, value, label=name)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8, loc="upper right")
    for name in ("t1", "t2", "t3"):
        _, value = measure.window(time, measure.column(table, event_bench.PROBES[name]), start, stop)
        axes[1].plot(1e9 * part_time, value, label=name)
    axes[1].set_ylabel("V")
    axes[1].legend(fontsize=8, loc="upper left")
    axes[2].plot(1e9 * part_time, 1e3 * diff)
    axes[2].set_ylabel("vdiff (mV)")
    axes[2].set_xlabel("time (ns)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    axes[0].set_title(f"Wake at the slow request phase, {SLOW_CORNER}\n{caption}", fontsize=9)
    save(figure, target)


def mask(run, target, caption):
    """Average spectrum of the model's long train at each corner against the indoor mask."""
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    limit = None
    for corner in CORNERS:
        path = run / "spec/spectrum" / corner / "spectrum_psd.txt"
        if not path.is_file():
            raise measure.MeasureError(f"{path}: no spectrum table; run make spectrum first")
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
        axes.plot(rows[:, 0] / 1e9, rows[:, 1], label=corner, linewidth=1)
        limit = rows
    axes.step(limit[:, 0] / 1e9, limit[:, 2], where="post", color="k", label="indoor UWB mask")
    axes.set_xlim(0.5, 12)
    axes.set_ylim(-130, -35)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("average EIRP (dBm/MHz)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title(f"Random-polarity train at 100 k pulses/s, model, 0 dBi antenna\n{caption}", fontsize=9)
    save(figure, target)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots of a whole sign-off run")
    parser.add_argument("run", type=Path, help="folder of the run (holds spec/values.csv)")
    parser.add_argument("folder", type=Path, help="where the PNG files go")
    parser.add_argument("--label", required=True, help="name of the run for the captions")
    parser.add_argument("--spectrum", type=Path, help="folder of a make spectrum run, for the mask plot")
    args = parser.parse_args(argv)
    try:
        if not (args.run / "spec/values.csv").is_file():
            raise measure.MeasureError(f"{args.run}: no spec/values.csv; give a folder of a whole sign-off run")
        caption = f"make plots, sign-off run {args.label}\n{plot.views(args.run / 'spec/pulse/tt')}"
        pulses(args.run, args.folder / "plots_pulse_corners.png", caption)
        spectra(args.run, args.folder / "plots_spectrum_band.png", caption)
        trim(args.run, args.folder / "plots_trim_curve.png", caption)
        wake(args.run, args.folder / "plots_wake_slow_phase.png", caption)
        if args.spectrum:
            mask(args.spectrum, args.folder / "plots_spectrum_mask.png",
                 f"make plots, make spectrum run {args.spectrum}")
    except measure.MeasureError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
