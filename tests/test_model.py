"""Pulse model characterisation tests"""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from squelchtap import measure, model, pulse
from squelchtap.bench import BenchError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def edge(time, at, rise=20e-12, rising=True):
    """Logic level with a linear edge centred on at."""
    level = np.clip((time - at) / rise + 0.5, 0, 1)
    return VDD * (level if rising else 1 - level)


# Small-signal look into outp

def look_into_outp(coupling=2.4e-12, output=20e-15, leg=40e-15, keeper=2000.0):
    """Table of the look into outp for a known network behind a pad load."""
    frequency = np.logspace(7, 9, 11)
    omega = 2 * np.pi * frequency
    y_coupling = 1j * omega * coupling
    y_leg = 1 / keeper + 1j * omega * leg
    y_stage = 1j * omega * output + y_coupling * y_leg / (y_coupling + y_leg)
    y_pad = 1j * omega * 0.25e-12 + 1 / (1.0 + 1j * omega * 1e-9 + 1 / (1 / 50 + 1j * omega * 0.3e-12))
    out = 1 / (y_stage + y_pad)
    legs = out * y_coupling / (y_coupling + y_leg)
    sense = out * y_pad
    return {"frequency": frequency, "out_re": out.real, "out_im": out.imag, "leg_re": legs.real,
            "leg_im": legs.imag, "sense_re": sense.real, "sense_im": sense.imag}


def test_coupling_network_of_known_circuit():
    found = model.coupling_network(look_into_outp())
    assert found["COUPLING_F"] == pytest.approx(2.4e-12, rel=1e-6)
    assert found["OUTPUT_F"] == pytest.approx(20e-15, rel=1e-6)
    assert found["LEG_F"] == pytest.approx(40e-15, rel=1e-6)
    assert found["KEEPER_OHM"] == pytest.approx(2000.0, rel=1e-6)


def test_coupling_network_tells_leg_from_outp():
    found = model.coupling_network(look_into_outp(output=80e-15, leg=10e-15))
    assert found["OUTPUT_F"] == pytest.approx(80e-15, rel=1e-6)
    assert found["LEG_F"] == pytest.approx(10e-15, rel=1e-6)


def test_coupling_network_rejects_dead_look():
    table = look_into_outp()
    table["leg_re"] = np.zeros_like(table["leg_re"])
    table["leg_im"] = np.zeros_like(table["leg_im"])
    with pytest.raises(measure.MeasureError, match="zero voltage"):
        model.coupling_network(table)


def test_coupling_network_rejects_missing_column():
    table = look_into_outp()
    del table["sense_im"]
    with pytest.raises(measure.MeasureError, match="no column"):
        model.coupling_network(table)


# Tap resistance and switched supply

def test_on_resistance_of_known_line():
    current = np.linspace(1e-3, 5e-3, 20)
    assert model.on_resistance(250 * current, current) == pytest.approx(250)


@pytest.mark.parametrize("voltage, current, words", [
    ([0.1, 0.2], [1e-3, 2e-3], "only 2 samples"),
    ([-0.5] * 6, [1e-3] * 6, "not physical"),
])
def test_on_resistance_rejects_bad_samples(voltage, current, words):
    with pytest.raises(measure.MeasureError, match=words):
        model.on_resistance(voltage, current)


def switched_supply(header=80.0, reserve=4e-12, rest=1.8, step=0.1e-12):
    """Supply behind a header and reservoir, loaded by a 5 mA pull for 200 ps."""
    time = np.arange(0, 1.5e-9, step)
    drawn = np.where((time > 0.2e-9) & (time < 0.4e-9), 5e-3, 0.0)
    supply = np.empty_like(time)
    supply[0] = rest
    for index in range(1, len(time)):
        slope = ((rest - supply[index - 1]) / header - drawn[index - 1]) / reserve
        supply[index] = supply[index - 1] + step * slope
    return time, supply, drawn


def test_reservoir_of_known_supply():
    time, supply, drawn = switched_supply()
    header, reserve = model.reservoir(time, supply, drawn, 1.8)
    assert header == pytest.approx(80.0, rel=0.02)
    assert reserve == pytest.approx(4e-12, rel=0.02)


def test_reservoir_rejects_supply_that_rises_under_load():
    time, supply, drawn = switched_supply()
    with pytest.raises(measure.MeasureError, match="not physical"):
        model.reservoir(time, 2 * 1.8 - supply, drawn, 1.8)


# Output deck figures on a synthetic bridge

NETWORK = {"COUPLING_F": 2.4e-12, "OUTPUT_F": 20e-15, "LEG_F": 40e-15, "KEEPER_OHM": 2000.0}


def ramp(time, centre, width, rising=True):
    share = np.clip((time - centre) / width + 0.5, 0, 1)
    return share if rising else 1 - share


def synthetic_bridge(pull_up=300.0, pull_down=50.0, header=80.0, reserve=4e-12, lobe=100e-12, delay=150e-12,
                     gate_edge=40e-12, up_lag=15e-12, down_lag=8e-12, step=0.05e-12):
    """Output deck table of an ideal bridge whose taps conduct as resistors a known lag after their gates."""
    time = np.arange(0, model.OUTPUT_STOP, step)
    on = {"a": model.FIRST_COMMAND, "b": model.FIRST_COMMAND + lobe, "c": model.FIRST_COMMAND + lobe,
          "d": model.FIRST_COMMAND + 2 * lobe}
    off = {"a": on["b"], "b": model.RELEASE, "c": on["d"], "d": model.RELEASE}
    lag = {"a": up_lag, "b": down_lag, "c": up_lag, "d": down_lag}
    table = {"time": time}
    share = {}
    for tap in "abcd":
        table[f"v(tap_{tap})"] = edge(time, on[tap]) * (time < model.RELEASE)
        drive = np.minimum(ramp(time, on[tap] + delay, gate_edge), ramp(time, off[tap] + delay, gate_edge, False))
        table[f"v(xout.gate_{tap})"] = VDD * (1 - drive if tap in "ac" else drive)
        share[tap] = np.minimum(ramp(time, on[tap] + delay + lag[tap], gate_edge / 2),
                                ramp(time, off[tap] + delay - lag[tap], gate_edge / 2, False))
    coupling, output, leg_f, keeper = (NETWORK[name] for name in ("COUPLING_F", "OUTPUT_F", "LEG_F", "KEEPER_OHM"))
    supply = np.full_like(time, VDD)
    states = {leg: [0.0, 0.0] for leg in "pn"}
    voltages = {f"{kind}{leg}": np.zeros_like(time) for kind in ("leg", "out", "sense") for leg in "pn"}
    for index in range(1, len(time)):
        rail = supply[index - 1]
        drawn = 0.0
        for leg, up, down in (("p", "a", "b"), ("n", "c", "d")):
            node, pad = states[leg]
            pulled = share[up][index - 1] / pull_up * (rail - node)
            source = pulled - (share[down][index - 1] / pull_down + 1 / keeper) * node
            sense = pad / 50.0
            # Leg and pad share the coupling capacitor
            determinant = leg_f * output + coupling * (leg_f + output)
            node += step * (source * (output + coupling) - coupling * sense) / determinant
            pad += step * (coupling * source - (leg_f + coupling) * sense) / determinant
            states[leg] = [node, pad]
            voltages[f"leg{leg}"][index], voltages[f"out{leg}"][index] = node, pad
            voltages[f"sense{leg}"][index] = pad / 50.0
            drawn += pulled
        supply[index] = rail + step * ((VDD - rail) / header - drawn) / reserve
    for leg in "pn":
        table[f"v(xout.leg{leg})"] = voltages[f"leg{leg}"]
        table[f"v(out{leg})"] = voltages[f"out{leg}"]
        table[f"i(vsense{leg})"] = voltages[f"sense{leg}"]
    table["v(xout.vdd_sw)"] = supply
    return table


@pytest.fixture(scope="module")
def bridge():
    return synthetic_bridge()


def test_output_figures_of_synthetic_bridge(bridge):
    found = model.output_figures(bridge, NETWORK, VDD, 100.0, 100.0)
    assert found["driver_ps"] == pytest.approx(150, abs=1)
    assert found["EDGE_PS"] == pytest.approx(40, rel=0.02)
    assert found["UP_LAG_PS"] == pytest.approx(15, abs=1)
    assert found["DOWN_LAG_PS"] == pytest.approx(8, abs=1)
    assert found["SUPPLY_V"] == pytest.approx(VDD)
    assert found["PULL_UP_OHM"] == pytest.approx(300, rel=0.03)
    assert found["PULL_DOWN_OHM"] == pytest.approx(50, rel=0.03)
    assert found["HEADER_OHM"] == pytest.approx(80, rel=0.05)
    assert found["RESERVE_F"] == pytest.approx(4e-12, rel=0.05)


def test_output_figures_tell_pull_up_from_pull_down():
    table = synthetic_bridge(pull_up=60.0, pull_down=250.0, up_lag=5e-12, down_lag=20e-12)
    found = model.output_figures(table, NETWORK, VDD, 100.0, 100.0)
    assert found["PULL_UP_OHM"] == pytest.approx(60, rel=0.03)
    assert found["PULL_DOWN_OHM"] == pytest.approx(250, rel=0.03)
    assert found["UP_LAG_PS"] == pytest.approx(5, abs=1)
    assert found["DOWN_LAG_PS"] == pytest.approx(20, abs=1)


def test_output_figures_fail_on_swallowed_window(bridge):
    table = dict(bridge)
    table["v(xout.gate_a)"] = np.full_like(table["time"], VDD)
    with pytest.raises(measure.MeasureError, match="crossing"):
        model.output_figures(table, NETWORK, VDD, 100.0, 100.0)


# Delay line timing

def delay_table(first=120e-12, spacing1=95e-12, spacing2=105e-12, reset=300e-12, logic=200e-12, order=(1, 2, 3)):
    """Delay deck tables of one pulse for each pol_q, with known delays."""
    time = np.arange(0, model.DELAY_STOP, 0.5e-12)
    tables = {}
    for polarity in (0, 1):
        table = {"time": time, "v(fire)": edge(time, pulse.FIRE_AT) - edge(time, model.UNFIRE_AT)}
        rises = {}
        for number, name in zip(order, ("t1", "t2", "t3")):
            rises[name] = pulse.FIRE_AT + first + [0, spacing1, spacing1 + spacing2][number - 1]
            table[f"v({name})"] = edge(time, rises[name]) - edge(time, model.UNFIRE_AT + reset)
        for tap in "abcd":
            table[f"v(tap_{tap})"] = np.zeros_like(time)
        for tap, source in model.TURN_ON[polarity].items():
            table[f"v(tap_{tap})"] = edge(time, rises[source] + logic) - edge(time, model.DISARM_AT)
        tables[polarity] = table
    return tables


def test_delay_timing_of_known_line():
    found = model.delay_timing(delay_table(), VDD)
    assert found["first"] == pytest.approx(120, abs=0.1)
    assert found["spacing1"] == pytest.approx(95, abs=0.1)
    assert found["spacing2"] == pytest.approx(105, abs=0.1)
    assert found["reset"] == pytest.approx(300, abs=0.1)
    assert found["logic"] == pytest.approx(200, abs=0.1)


def test_delay_timing_keeps_spacings_apart():
    found = model.delay_timing(delay_table(spacing1=110e-12, spacing2=80e-12), VDD)
    assert found["spacing1"] == pytest.approx(110, abs=0.1)
    assert found["spacing2"] == pytest.approx(80, abs=0.1)


def test_delay_timing_rejects_taps_out_of_order():
    with pytest.raises(measure.MeasureError, match="in order"):
        model.delay_timing(delay_table(order=(2, 1, 3)), VDD)


def test_delay_timing_rejects_missing_tap():
    tables = delay_table()
    tables[1]["v(t3)"] = np.zeros_like(tables[1]["time"])
    with pytest.raises(measure.MeasureError, match="crossing"):
        model.delay_timing(tables, VDD)


# Model table and agreement

def test_reads_model_table():
    table = model.read_model_table(CASES / "model_table_good.txt")
    assert measure.column(table, "vdiff")[3] == pytest.approx(0.25)


@pytest.mark.parametrize("name, words", [("model_table_garbled.txt", "do not match"),
                                         ("model_table_no_vdiff.txt", "no column vdiff"),
                                         ("absent.txt", "no such table")])
def test_bad_model_table_fails(name, words):
    with pytest.raises(measure.MeasureError, match=words):
        model.read_model_table(CASES / name)


def monocycle_table(sign=1, amplitude=0.3, sigma=40e-12):
    """Model table with a monocycle of each polarity at model_tb's fire times."""
    time = np.arange(0, model.MODEL_STOP, 1e-12)
    vdiff = np.zeros_like(time)
    for offset, polarity in ((0.0, sign), (model.MODEL_HALF, -sign)):
        x = (time - offset - model.MODEL_FIRE - 0.5e-9) / sigma
        vdiff += -polarity * amplitude * x * np.exp(-x * x / 2)
    return {"time": time, "vdiff": vdiff}


def test_model_pulses_of_known_monocycles():
    found = model.model_pulses(monocycle_table())
    assert [side["sign"] for side in found] == [1, -1]
    assert found[0]["pp_mv"] == pytest.approx(1e3 * 2 * 0.3 * math.exp(-0.5), rel=1e-3)
    assert found[1]["psd_ghz"] == pytest.approx(1 / (2 * math.pi * 40e-12) / 1e9, rel=0.01)


def test_model_pulses_see_swapped_polarity():
    found = model.model_pulses(monocycle_table(sign=-1))
    assert [side["sign"] for side in found] == [-1, 1]


def test_model_pulses_fail_on_flat_output():
    table = monocycle_table()
    table["vdiff"] = np.zeros_like(table["vdiff"])
    with pytest.raises(measure.MeasureError, match="no pulse"):
        model.model_pulses(table)


def test_pp_error_of_known_pair():
    assert model.pp_error_pct(540.0, 600.0) == pytest.approx(10.0)
    assert model.pp_error_pct(660.0, 600.0) == pytest.approx(10.0)
    with pytest.raises(measure.MeasureError):
        model.pp_error_pct(500.0, 0.0)


@pytest.mark.parametrize("first, second", [((600, 600), (580, 620)), ((580, 620), (600, 600))])
def test_agreement_takes_worse_polarity_in_both_orders(first, second):
    pairs = list(zip(first, second))
    model_side = [{"pp_mv": mine} for mine, _ in pairs]
    core_side = [{"pp_mv": theirs} for _, theirs in pairs]
    error, model_pp, core_pp = model.agreement(model_side, core_side)
    worst = max(pairs, key=lambda pair: abs(pair[0] - pair[1]) / pair[1])
    assert error == pytest.approx(100 * abs(worst[0] - worst[1]) / worst[1])
    assert (model_pp, core_pp) == worst


# The model itself in Icarus

PARAMETERS = {"FIRE_TO_T1_PS": 110.0, "SPACING1_PS": 100.0, "SPACING2_PS": 104.0, "RESET_PS": 500.0,
              "TAP_PS": 400.0, "UP_LAG_PS": 10.0, "DOWN_LAG_PS": 12.0, "EDGE_PS": 38.0, "SUPPLY_V": 1.8, "HEADER_OHM": 78.0, "RESERVE_F": 4.2e-12,
              "PULL_UP_OHM": 290.0, "PULL_DOWN_OHM": 51.0, "KEEPER_OHM": 2300.0, "LEG_F": 36e-15,
              "COUPLING_F": 2.43e-12, "OUTPUT_F": 22e-15}

icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


@icarus
def test_model_gives_both_polarities(tmp_path):
    found = model.model_pulses(model.read_model_table(model.run_model(tmp_path, PARAMETERS, model.stimulus())))
    assert [side["sign"] for side in found] == [1, -1]
    assert found[0]["pp_mv"] == pytest.approx(found[1]["pp_mv"], rel=1e-3)
    assert 3.0 < found[0]["psd_ghz"] < 4.5


@icarus
def test_model_amplitude_follows_pull_up(tmp_path):
    weak = dict(PARAMETERS, PULL_UP_OHM=2 * PARAMETERS["PULL_UP_OHM"])
    strong = model.model_pulses(model.read_model_table(model.run_model(tmp_path, PARAMETERS, model.stimulus())))[0]["pp_mv"]
    halved = model.model_pulses(model.read_model_table(model.run_model(tmp_path, weak, model.stimulus())))[0]["pp_mv"]
    assert 0.4 < halved / strong < 0.8


@icarus
def test_model_stops_on_unset_parameter(tmp_path):
    parameters = dict(PARAMETERS)
    del parameters["PULL_DOWN_OHM"]
    with pytest.raises(BenchError, match="model stopped"):
        model.run_model(tmp_path, parameters, model.stimulus())
