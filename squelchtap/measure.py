"""Pulse measurements"""

import math
from pathlib import Path

import numpy as np

BAND_LOW_GHZ = 3.1
BAND_HIGH_GHZ = 5.0
BAND_CENTRE_GHZ = math.sqrt(BAND_LOW_GHZ * BAND_HIGH_GHZ)


class MeasureError(ValueError):
    """A waveform or table that can't give the figure asked for."""


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: table has fewer than two rows")
    names = lines[0]
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(line)} values, and the {len(names)} column names do not match")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: table holds a value that is not finite")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"table has no column {name}; it has {', '.join(table)}") from None


def window(time, value, start, stop):
    """Samples with start <= time <= stop, after a check that the run covers the window."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2:
        raise MeasureError(f"fewer than two samples in {start:g} to {stop:g} s")
    return time[keep], value[keep]


def uniform(time, value, step):
    """Resample onto an even grid, since ngspice's time step is adaptive."""
    if len(time) < 2 or time[-1] <= time[0]:
        raise MeasureError("a waveform needs at least two distinct times")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def peak_to_peak(value):
    return float(np.max(value) - np.min(value))


def polarity(time, value, share=0.5):
    """+1 where the first large lobe is positive (a positive monocycle), -1 where it is negative."""
    size = np.max(np.abs(value))
    if size <= 0:
        raise MeasureError("flat waveform has no polarity")
    first = np.argmax(np.abs(value) >= share * size)
    return 1 if value[first] > 0 else -1


def lobe_centre(time, value):
    """Time of the largest excursion."""
    return float(time[np.argmax(np.abs(value))])


def spectrum(time, value, resolution=5e6, step=1e-12):
    """Power spectral density of one pulse on a one-sided grid (Hz, arbitrary power units)."""
    grid, even = uniform(time, value, step)
    even = even - even[0]
    points = max(len(even), int(round(1.0 / (resolution * step))))
    transform = np.fft.rfft(even, n=points)
    return np.fft.rfftfreq(points, step), np.abs(transform) ** 2


def psd_peak(time, value, resolution=5e6, floor_hz=100e6):
    """Frequency of the PSD peak, and the edges and width of the band within 10 dB of it, all in GHz."""
    freq, power = spectrum(time, value, resolution)
    usable = freq >= floor_hz
    if not usable.any() or np.max(power[usable]) <= 0:
        raise MeasureError("pulse has no spectrum above the floor")
    index = np.flatnonzero(usable)[np.argmax(power[usable])]
    above = power >= power[index] / 10.0
    low = index
    while low > 0 and above[low - 1]:
        low -= 1
    high = index
    while high < len(power) - 1 and above[high + 1]:
        high += 1
    return freq[index] / 1e9, freq[low] / 1e9, freq[high] / 1e9, (freq[high] - freq[low]) / 1e9


def spurious_share(time, value, main_peak, windows):
    """Largest |value| in the windows, as a percentage of the main pulse peak."""
    if main_peak <= 0:
        raise MeasureError("main pulse peak must be positive")
    worst = 0.0
    for start, stop in windows:
        if stop > start:
            _, part = window(time, value, start, stop)
            worst = max(worst, float(np.max(np.abs(part))))
    return 100.0 * worst / main_peak


def charge(time, current, start, stop):
    """Charge in coulombs drawn over a window, from a current in amperes."""
    part_time, part = window(time, current, start, stop)
    return float(np.trapezoid(part, part_time))


def mean_current(time, current, start, stop):
    """Mean of a current over a window, from the charge it carries."""
    part_time, part = window(time, current, start, stop)
    return float(np.trapezoid(part, part_time)) / (part_time[-1] - part_time[0])


def average_current(event_charge, event_seconds, idle_current, period=10e-6):
    """Average supply current of one event and idle leakage for the rest of the period."""
    if event_seconds >= period:
        raise MeasureError("event lasts longer than the pulse period")
    return (event_charge + idle_current * (period - event_seconds)) / period


def worst(values, key=lambda value: value, largest=True):
    """The worst of several figures: the largest (or smallest) by key. Empty input fails."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values, key=key) if largest else min(values, key=key)


def band_distance(peak_ghz):
    """How far a PSD peak lies from the band's geometric centre, as a ratio in log scale."""
    if peak_ghz <= 0:
        raise MeasureError("PSD peak must be positive")
    return abs(math.log(peak_ghz / BAND_CENTRE_GHZ))


def choose_code(peaks):
    """The trim code whose worse polarity has its PSD peak nearest the band centre.

    peaks maps each code to the PSD peaks (GHz) of its two polarities.
    """
    if not peaks:
        raise MeasureError("no trim codes to choose from")
    score = {code: max(band_distance(peak) for peak in pair) for code, pair in peaks.items()}
    return min(score, key=lambda code: (score[code], code))


def mismatch_pct(first, second):
    """Difference of two magnitudes as a percentage of their mean."""
    mean = (abs(first) + abs(second)) / 2
    if mean <= 0:
        raise MeasureError("both magnitudes are zero")
    return 100.0 * abs(abs(first) - abs(second)) / mean


def crossing(time, value, level, rising=True, after=None):
    """First time the waveform crosses level in the given direction, by linear interpolation."""
    start = 0 if after is None else np.searchsorted(time, after)
    above = value[start:] >= level
    steps = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if len(steps) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    index = start + steps[0]
    t0, t1, v0, v1 = time[index], time[index + 1], value[index], value[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def crossings(time, value, level, rising=True):
    """Every time the waveform crosses level in the given direction."""
    above = value >= level
    steps = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    return [float(time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])) for i in steps]


def clusters(time, value, threshold, gap=2e-9):
    """(start, stop) of each run of |value| above threshold; runs closer than gap are one."""
    above = np.abs(value) >= threshold
    found = []
    for index in np.flatnonzero(above):
        if found and time[index] - found[-1][1] <= gap:
            found[-1][1] = time[index]
        else:
            found.append([time[index], time[index]])
    return [tuple(pair) for pair in found]


def first_lobe_peak(time, value):
    """Time of the extreme of the first lobe larger than half the pulse peak."""
    size = np.max(np.abs(value))
    first = np.argmax(np.abs(value) >= 0.5 * size)
    sign = np.sign(value[first])
    end = first
    while end < len(value) - 1 and np.sign(value[end + 1]) == sign:
        end += 1
    return float(time[first + np.argmax(np.abs(value[first:end + 1]))])
