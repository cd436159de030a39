"""Pulse train spectrum tests"""

import math

import numpy as np
import pytest

from squelchtap import spectrum
from squelchtap.measure import MeasureError

STEP = 1e-12


def monocycle(sigma=40e-12, centre=1e-9, amplitude=0.3, sign=1, stop=3e-9):
    time = np.arange(0, stop, STEP)
    x = (time - centre) / sigma
    return -sign * amplitude * x * np.exp(-x * x / 2)


# Mask

def test_mask_levels():
    freq = np.array([0.5e9, 1.0e9, 1.2e9, 1.8e9, 2.5e9, 4.0e9, 11e9])
    limit = spectrum.mask_limit(freq)
    assert math.isnan(limit[0])
    assert list(limit[1:]) == [-75.3, -75.3, -53.3, -51.3, -41.3, -51.3]


def test_gps_limit_is_per_kilohertz():
    freq = np.array([1.0e9, 1.2e9, 1.6e9, 4.0e9])
    margin = spectrum.gps_margin(freq, np.array([-90.0, -60.0, -70.0, -50.0]))
    assert margin == pytest.approx(-85.3 - (-60.0 - 30.0))


def test_sequence_excess():
    # An alternating sequence puts all its power on one line, so a bin there holds it all
    assert spectrum.sequence_excess([0, 1] * 200, 100e3) > 10
    rng = np.random.default_rng(3)
    assert 1.0 < spectrum.sequence_excess(rng.integers(0, 2, 400), 100e3) < 10


# Average spectrum

def test_average_power_is_energy_times_rate():
    pulse = monocycle()
    rate = 100e3
    freq, psd = spectrum.average_psd([pulse, -pulse], STEP, rate)
    total = np.sum(1e-3 * 10 ** (psd / 10))
    energy = np.sum(pulse ** 2) * STEP / spectrum.LOAD_OHM
    assert total == pytest.approx(energy * rate, rel=1e-3)


def test_polarity_does_not_move_the_average():
    pulse = monocycle()
    _, same = spectrum.average_psd([pulse, pulse], STEP, 100e3)
    _, mixed = spectrum.average_psd([pulse, -pulse], STEP, 100e3)
    assert np.allclose(same, mixed)


def test_emission_peak_of_a_monocycle():
    sigma = 40e-12
    freq, psd = spectrum.average_psd([monocycle(sigma), monocycle(sigma, sign=-1)], STEP, 100e3)
    peak, low, high = spectrum.band_edges(freq, psd)
    assert peak == pytest.approx(1 / (2 * math.pi * sigma), rel=0.01)
    assert low < peak < high


def test_margin_falls_where_the_mask_is_strictest():
    freq = np.array([1.0e9, 1.2e9, 4.0e9])
    margin, where = spectrum.margins(freq, np.array([-90.0, -70.0, -60.0]))
    assert margin == pytest.approx(-5.3)
    assert where == 1.2e9


def test_record_longer_than_the_bin_is_refused():
    with pytest.raises(MeasureError):
        spectrum.average_psd([np.zeros(2_000_000), np.zeros(10)], STEP, 100e3)


# Peak in 50 MHz

def test_peak_of_a_sine_burst():
    # A 4 GHz tone held for 1 us fills a 50 MHz filter, so the peak is its own power
    time = np.arange(0, 1e-6, 5e-12)
    tone = 1.0 * np.sin(2 * math.pi * 4e9 * time)
    peak = spectrum.peak_power(tone, 5e-12, 4e9)
    assert peak == pytest.approx(10 * math.log10(0.5 / spectrum.LOAD_OHM / 1e-3), abs=0.3)


# Train table

def test_train_table_garbled(tmp_path):
    path = tmp_path / "train.txt"
    path.write_text("pulse pol time vdiff\n0 0 1e-9 x\n")
    with pytest.raises(MeasureError):
        spectrum.read_train(path, 1)


def test_train_table_short(tmp_path):
    path = tmp_path / "train.txt"
    rows = "\n".join(f"0 1 {n * 1e-12:e} 0.0" for n in range(200))
    path.write_text("pulse pol time vdiff\n" + rows + "\n")
    found = spectrum.read_train(path, 1)
    assert found[0][0] == 1 and len(found[0][1]) == 200
    with pytest.raises(MeasureError):
        spectrum.read_train(path, 2)
