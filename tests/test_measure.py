"""Pulse measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from squelchtap import measure

CASES = Path(__file__).parent / "cases"


def monocycle(sigma=40e-12, centre=1e-9, amplitude=0.3, sign=1, stop=3e-9, step=0.5e-12):
    """Gaussian monocycle whose first lobe has the sign given."""
    time = np.arange(0, stop, step)
    x = (time - centre) / sigma
    return time, -sign * amplitude * x * np.exp(-x * x / 2)


def gaussian_peak_hz(sigma):
    return 1 / (2 * math.pi * sigma)


def gaussian_band_hz(sigma):
    """-10 dB edges of a monocycle's PSD, f^2 exp(-(2 pi f sigma)^2), relative to its peak."""
    shape = lambda x: x * math.exp(1 - x) - 0.1
    low, high = brentq(shape, 1e-6, 1), brentq(shape, 1, 20)
    peak = gaussian_peak_hz(sigma)
    return peak * math.sqrt(low), peak * math.sqrt(high)


# Table reading

def test_reads_table():
    table = measure.read_table(CASES / "table_good.txt")
    assert list(table) == ["time", "v(outp)", "v(outn)"]
    assert measure.column(table, "V(OUTN)")[2] == pytest.approx(-0.2)


@pytest.mark.parametrize("name, words", [("table_garbled.txt", "do not match"), ("table_nan.txt", "not finite"),
                                         ("table_text.txt", "do not match"), ("absent.txt", "no such table")])
def test_bad_table_fails(name, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.read_table(CASES / name)


def test_missing_column_fails():
    table = measure.read_table(CASES / "table_good.txt")
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.column(table, "v(legp)")


# Amplitude and polarity

def test_peak_to_peak_of_known_monocycle():
    _, value = monocycle(amplitude=0.3)
    assert measure.peak_to_peak(value) == pytest.approx(2 * 0.3 * math.exp(-0.5), rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_polarity_follows_first_lobe(sign):
    time, value = monocycle(sign=sign)
    assert measure.polarity(time, value) == sign


def test_polarity_ignores_small_precursor():
    time, value = monocycle(sign=1)
    value = value - 0.02 * np.exp(-(((time - 0.5e-9) / 20e-12) ** 2))
    assert measure.polarity(time, value) == 1


def test_polarity_of_flat_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.polarity(np.arange(5.0), np.zeros(5))


def test_lobe_centre():
    time, value = monocycle(centre=1.2e-9, sigma=40e-12)
    assert measure.lobe_centre(time, value) == pytest.approx(1.2e-9 - 40e-12, abs=1e-12)


# Spectrum

@pytest.mark.parametrize("sigma", [30e-12, 40e-12, 60e-12])
def test_psd_peak_of_known_width(sigma):
    time, value = monocycle(sigma=sigma)
    peak, low, high, width = measure.psd_peak(time, value)
    expect_low, expect_high = gaussian_band_hz(sigma)
    assert peak == pytest.approx(gaussian_peak_hz(sigma) / 1e9, rel=0.01)
    assert low == pytest.approx(expect_low / 1e9, rel=0.02)
    assert high == pytest.approx(expect_high / 1e9, rel=0.02)
    assert width == pytest.approx(high - low)


def test_psd_peak_of_sign_and_delay():
    time, value = monocycle(sigma=40e-12, sign=-1, centre=2e-9)
    assert measure.psd_peak(time, value)[0] == pytest.approx(gaussian_peak_hz(40e-12) / 1e9, rel=0.01)


def test_psd_of_uneven_time_steps():
    time, value = monocycle(sigma=40e-12, step=0.25e-12)
    rng = np.random.default_rng(7)
    keep = np.sort(np.concatenate(([0, len(time) - 1], rng.choice(len(time), 3000, replace=False))))
    peak = measure.psd_peak(time[keep], value[keep])[0]
    assert peak == pytest.approx(gaussian_peak_hz(40e-12) / 1e9, rel=0.02)


# Windows, charge and current

def test_spurious_share():
    time, value = monocycle(amplitude=0.3, centre=1e-9)
    value = value + 0.03 * np.exp(-(((time - 2.5e-9) / 50e-12) ** 2))
    main = np.max(np.abs(value))
    share = measure.spurious_share(time, value, main, [(0, 0.5e-9), (2e-9, 2.9e-9)])
    assert share == pytest.approx(100 * 0.03 / main, rel=0.01)


def test_window_outside_run_fails():
    time, value = monocycle(stop=3e-9)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.window(time, value, 2e-9, 4e-9)


def test_charge_of_known_pulse():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time > 2e-9) & (time < 4e-9), 1e-3, 0.0)
    assert measure.charge(time, current, 0, 10e-9) == pytest.approx(2e-12, rel=0.01)
    assert measure.charge(time, current, 0, 3e-9) == pytest.approx(1e-12, rel=0.02)


def test_mean_current_of_known_pulse():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time > 2e-9) & (time < 4e-9), 1e-3, 0.0)
    assert measure.mean_current(time, current, 0, 10e-9) == pytest.approx(0.2e-3, rel=0.01)
    assert measure.mean_current(time, current, 5e-9, 10e-9) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(measure.MeasureError):
        measure.mean_current(time, current, 0, 20e-9)


def test_average_current():
    assert measure.average_current(10e-12, 100e-9, 0.5e-6) == pytest.approx(1e-6 + 0.5e-6 * 0.99)
    with pytest.raises(measure.MeasureError):
        measure.average_current(10e-12, 20e-6, 0.5e-6)


@pytest.mark.parametrize("rising, expect", [(True, 1e-9), (False, 3e-9)])
def test_crossing_direction(rising, expect):
    time = np.linspace(0, 4e-9, 4001)
    value = np.where((time >= 1e-9) & (time < 3e-9), 1.8, 0.0)
    assert measure.crossing(time, value, 0.9, rising) == pytest.approx(expect, abs=2e-12)


def test_crossing_absent_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing(np.linspace(0, 1, 10), np.zeros(10), 0.5)


# Worst picks and trim choice

@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values) == 3.0
    assert measure.worst(values, largest=False) == 1.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


@pytest.mark.parametrize("order", [1, -1])
def test_choose_code_takes_worse_polarity(order):
    peaks = {2: (3.9, 4.8), 3: (3.7, 4.2), 4: (3.3, 3.5)}
    peaks = dict(list(peaks.items())[::order])
    assert measure.choose_code(peaks) == 3


def test_choose_code_is_log_symmetric():
    peaks = {0: (measure.BAND_CENTRE_GHZ * 1.2,) * 2, 1: (measure.BAND_CENTRE_GHZ / 1.1,) * 2}
    assert measure.choose_code(peaks) == 1


def test_mismatch_pct():
    assert measure.mismatch_pct(0.5, -0.45) == pytest.approx(100 * 0.05 / 0.475)
    assert measure.mismatch_pct(-0.45, 0.5) == pytest.approx(100 * 0.05 / 0.475)


# Event helpers

def test_crossings_both_directions():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where(((time > 2e-9) & (time < 4e-9)) | ((time > 6e-9) & (time < 7e-9)), 1.0, 0.0)
    assert measure.crossings(time, value, 0.5, True) == pytest.approx([2e-9, 6e-9], abs=2e-12)
    assert measure.crossings(time, value, 0.5, False) == pytest.approx([4e-9, 7e-9], abs=2e-12)


def test_clusters_split_on_gap():
    time, first = monocycle(centre=1e-9, stop=12e-9)
    _, second = monocycle(centre=8e-9, stop=12e-9, sign=-1)
    found = measure.clusters(time, first + second, 0.1)
    assert len(found) == 2
    assert found[0][0] < 1e-9 < found[0][1] < found[1][0] < 8e-9 < found[1][1]


@pytest.mark.parametrize("sign", [1, -1])
def test_first_lobe_peak_time(sign):
    time, value = monocycle(centre=2e-9, sigma=40e-12, sign=sign)
    assert measure.first_lobe_peak(time, value) == pytest.approx(2e-9 - 40e-12, abs=1e-12)
