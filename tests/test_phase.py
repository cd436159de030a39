"""Runt cutoff tests"""

from pathlib import Path

import numpy as np
import pytest

from squelchtap import measure, phase
from squelchtap.bench import BenchError

CASES = Path(__file__).parent / "cases"
VDD = 1.8
JUDGE = 27.5e-9


def write_run(path, sync_rise, run_rise, stop=JUDGE, run_level=VDD):
    """A short-run table in the wrdata layout with sync and run stepping to vdd at the given times."""
    time = np.arange(0, stop + 1e-15, 10e-12)
    sync = np.where(time >= sync_rise, VDD, 0.0) if sync_rise is not None else np.zeros_like(time)
    run = np.where(time >= run_rise, run_level, 0.0) if run_rise is not None else np.zeros_like(time)
    names = ["time", "v(loadp)", "v(loadn)", "i(vsupply)", phase.CUTOFF_PROBES["sync"], phase.CUTOFF_PROBES["run"]]
    rows = np.column_stack([time, np.zeros_like(time), np.zeros_like(time), np.zeros_like(time), sync, run])
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# Judging one short run

def test_runt_taken_when_run_is_high(tmp_path):
    path = write_run(tmp_path / "taken.txt", sync_rise=23.6e-9, run_rise=26.5e-9)
    assert phase.taken(path, VDD, JUDGE) is True


def test_runt_missed_when_only_sync_is_high(tmp_path):
    path = write_run(tmp_path / "missed.txt", sync_rise=26.5e-9, run_rise=None)
    assert phase.taken(path, VDD, JUDGE) is False


def test_run_rising_inside_the_settling_window_fails(tmp_path):
    path = write_run(tmp_path / "late.txt", sync_rise=23.6e-9, run_rise=JUDGE - 0.1e-9)
    with pytest.raises(measure.MeasureError, match="neither taken nor missed"):
        phase.taken(path, VDD, JUDGE)


def test_run_at_half_supply_fails(tmp_path):
    path = write_run(tmp_path / "half.txt", sync_rise=23.6e-9, run_rise=26.5e-9, run_level=VDD / 2)
    with pytest.raises(measure.MeasureError, match="neither taken nor missed"):
        phase.taken(path, VDD, JUDGE)


def test_request_never_captured_fails(tmp_path):
    path = write_run(tmp_path / "none.txt", sync_rise=None, run_rise=None)
    with pytest.raises(measure.MeasureError, match="not captured"):
        phase.taken(path, VDD, JUDGE)


def test_run_that_stops_early_fails(tmp_path):
    path = write_run(tmp_path / "short.txt", sync_rise=23.6e-9, run_rise=26.5e-9, stop=JUDGE - 1e-9)
    with pytest.raises(measure.MeasureError, match="outside the run"):
        phase.taken(path, VDD, JUDGE)


def test_missing_probe_fails():
    with pytest.raises(measure.MeasureError, match="no column"):
        phase.taken(CASES / "table_good.txt", VDD, 1e-12)


@pytest.mark.parametrize("name", ["table_garbled.txt", "absent.txt"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(measure.MeasureError):
        phase.taken(CASES / name, VDD, JUDGE)


# Bisection

def step_at(cutoff, calls):
    def taken_at(offset):
        calls.append(offset)
        return offset < cutoff
    return taken_at


@pytest.mark.parametrize("cutoff", [0.2013e-9, 0.8137e-9, 1.4321e-9, 1.8999e-9])
def test_bisection_brackets_a_known_cutoff(cutoff):
    calls = []
    early, late = phase.bisect(step_at(cutoff, calls), phase.EARLIEST, phase.LATEST)
    assert early < cutoff <= late
    assert late - early <= phase.RESOLUTION
    assert late - early > phase.RESOLUTION / 2
    assert len(calls) == 11


def test_bisection_checks_both_ends():
    calls = []
    phase.bisect(step_at(0.8e-9, calls), phase.EARLIEST, phase.LATEST)
    assert calls[:2] == [phase.EARLIEST, phase.LATEST]


@pytest.mark.parametrize("taken_at, words", [(lambda offset: False, "already misses"),
                                             (lambda offset: True, "still taken"),
                                             (lambda offset: offset > 1e-9, "already misses")])
def test_bracket_without_a_cutoff_fails(taken_at, words):
    with pytest.raises(BenchError, match=words):
        phase.bisect(taken_at, phase.EARLIEST, phase.LATEST)


def test_reversed_bracket_fails():
    with pytest.raises(BenchError, match="bad bracket"):
        phase.bisect(lambda offset: offset < 1e-9, phase.LATEST, phase.EARLIEST)


def test_failed_run_ends_the_search():
    def taken_at(offset):
        raise measure.MeasureError("run is neither")
    with pytest.raises(measure.MeasureError, match="neither"):
        phase.bisect(taken_at, phase.EARLIEST, phase.LATEST)


# Request time of the event bench

def test_request_just_past_the_cutoff():
    assert phase.request_phase(0.8137e-9) == pytest.approx(0.8337e-9, abs=1e-15)
    assert 0 < phase.request_phase(1e-9) - 1e-9 <= 50e-12 - phase.RESOLUTION


def test_labels():
    assert phase.label(0.15e-9) == "p0150"
    assert phase.label(-0.1e-9) == "m0100"
