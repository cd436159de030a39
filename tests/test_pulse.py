"""Trim search and pulse bench tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from squelchtap import bench, measure, pulse
from squelchtap.bench import BenchError

VDD = 1.8


def edge(time, at, rise=20e-12):
    return VDD * np.clip((time - at) / rise + 0.5, 0, 1)


def pulse_table(sign=1, sigma=40e-12, amplitude=0.3, spacings=(95e-12, 105e-12)):
    """A pulse transient: one monocycle after fire, with delay taps at known spacings."""
    time = np.arange(0, pulse.STOP + 1e-12, 1e-12)
    x = (time - pulse.FIRE_AT - 0.4e-9) / sigma
    diff = -sign * amplitude * x * np.exp(-x * x / 2)
    first = pulse.FIRE_AT + 0.1e-9
    table = {"time": time, "v(loadp)": diff / 2, "v(loadn)": -diff / 2,
             "v(xcore.t1)": edge(time, first), "v(xcore.t2)": edge(time, first + spacings[0]),
             "v(xcore.t3)": edge(time, first + spacings[0] + spacings[1])}
    return table


# Pulse figures

def test_pulse_figures_of_known_monocycle():
    found = pulse.pulse_figures(pulse_table(), VDD, with_gates=False)
    assert found["sign"] == 1
    assert found["pp_mv"] == pytest.approx(1e3 * 2 * 0.3 * math.exp(-0.5), rel=1e-3)
    assert found["psd_ghz"] == pytest.approx(1 / (2 * math.pi * 40e-12) / 1e9, rel=0.01)
    assert found["lobe1_ps"] == pytest.approx(95, abs=0.5)
    assert found["lobe2_ps"] == pytest.approx(105, abs=0.5)


def test_pulse_figures_see_negative_pulse():
    assert pulse.pulse_figures(pulse_table(sign=-1), VDD, with_gates=False)["sign"] == -1


def test_pulse_figures_fail_on_short_run():
    table = {name: value[:8000] for name, value in pulse_table().items()}
    with pytest.raises(measure.MeasureError, match="outside the run"):
        pulse.pulse_figures(table, VDD, with_gates=False)


def test_pulse_figures_fail_without_taps():
    table = pulse_table()
    del table["v(xcore.t2)"]
    with pytest.raises(measure.MeasureError, match="no column"):
        pulse.pulse_figures(table, VDD, with_gates=False)


# Code choice around the prediction

def peaks_by_code(peak_at_zero=5.0, step=0.3):
    """PSD peaks (GHz) that fall by a step with every code, like a trim table."""
    return {code: peak_at_zero - step * code for code in pulse.CODES}


@pytest.fixture
def fake_search(monkeypatch):
    """Replace the simulations by a trim table, and record the codes fired."""
    state = {"fired": [], "guess": 3, "peaks": peaks_by_code()}

    def predict(context):
        return {}, state["guess"]

    def search(context, name, with_gates, codes):
        codes = list(codes)
        state["fired"] += codes
        return {code: ({"psd_ghz": state["peaks"][code]}, {"psd_ghz": state["peaks"][code]}) for code in codes}, []

    monkeypatch.setattr(pulse, "predict", predict)
    monkeypatch.setattr(pulse, "search", search)
    monkeypatch.setattr(pulse, "figure", lambda *args, **kwargs: None)
    monkeypatch.setattr(pulse, "say", lambda text: None)
    return state


class Corner:
    corner = "tt"


def test_choose_keeps_a_right_prediction(fake_search):
    # 5.0 - 0.3 * 4 = 3.8 GHz lies nearest the band centre of 3.94 GHz
    fake_search["guess"] = 4
    _, code = pulse.choose(Corner())
    assert code == 4
    assert sorted(fake_search["fired"]) == [3, 4, 5]


@pytest.mark.parametrize("guess, expected_fired", [(0, [0, 1, 2, 3, 4, 5]), (7, [3, 4, 5, 6, 7])])
def test_choose_walks_out_from_a_wrong_prediction(fake_search, guess, expected_fired):
    fake_search["peaks"] = peaks_by_code(5.2, 0.3)
    fake_search["guess"] = guess
    _, code = pulse.choose(Corner())
    assert code == 4
    assert sorted(fake_search["fired"]) == expected_fired


def test_choose_stops_at_the_end_of_the_trim(fake_search):
    fake_search["peaks"] = peaks_by_code(3.5, 0.05)
    fake_search["guess"] = 5
    _, code = pulse.choose(Corner())
    assert code == 0
    assert sorted(fake_search["fired"]) == [0, 1, 2, 3, 4, 5, 6]


def test_choose_fails_when_no_code_has_both_signs(fake_search, monkeypatch):
    monkeypatch.setattr(pulse, "search", lambda context, name, with_gates, codes: ({}, list(codes)))
    with pytest.raises(BenchError, match="both signs"):
        pulse.choose(Corner())


# Hand-written levels against the cell netlist

def make_context(tmp_path, monkeypatch, cells):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(cells)
    for name, value in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, str(value))
    return bench.Context()


def test_includes_leave_out_a_drawn_level(tmp_path, monkeypatch):
    context = make_context(tmp_path, monkeypatch, ".subckt pg_delay vdd vss\n.ends\n.subckt pg_bias a b\n.ends\n")
    lines = context.includes("spice/pg_delay.spice", "spice/pg_core.spice")
    assert "pg_delay.spice" not in lines
    assert "pg_core.spice" in lines


def test_includes_keep_a_schematic_level(tmp_path, monkeypatch):
    context = make_context(tmp_path, monkeypatch, ".subckt pg_delay_stage a b\n.ends\n")
    assert "pg_delay.spice" in context.includes("spice/pg_delay.spice")


def test_includes_fail_on_a_missing_level(tmp_path, monkeypatch):
    context = make_context(tmp_path, monkeypatch, "")
    with pytest.raises(BenchError, match="missing"):
        context.includes("spice/nothing_here.spice")
