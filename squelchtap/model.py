"""Real-number pulse model: block characterisation and model runs"""

from pathlib import Path

import numpy as np

from . import icarus, measure, pulse
from .bench import ROOT, BenchError, say

TOP = "model_tb"
MODEL_TABLE = "model_vdiff.txt"
MODEL_TIMEOUT_S = 600

# Every parameter of pulse_model that characterise measures
PARAMETERS = (
    "FIRE_TO_T1_PS", "SPACING1_PS", "SPACING2_PS", "RESET_PS",
    "TAP_PS", "UP_LAG_PS", "DOWN_LAG_PS", "EDGE_PS", "SUPPLY_V", "HEADER_OHM", "RESERVE_F",
    "PULL_UP_OHM", "PULL_DOWN_OHM", "KEEPER_OHM", "LEG_F", "COUPLING_F", "OUTPUT_F",
)

# Kit cells of both block decks
BENCH_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__buf_16",
               "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__inv_16"]

# Delay taps that turn each tap on, by pol_q, as in the tap logic of pg_edge
TURN_ON = {0: {"a": "t1", "b": "t2", "c": "t2", "d": "t3"},
           1: {"a": "t2", "b": "t3", "c": "t1", "d": "t2"}}

# Output deck: first tap command, command edge, release of every command (s)
FIRST_COMMAND = 1e-9
COMMAND_EDGE = 20e-12
RELEASE = 3e-9
OUTPUT_STOP = 4e-9

# Frequencies of the small-signal look into outp (Hz)
AC_LOW, AC_HIGH = 10e6, 1e9

# Pull-up gates are active low, pull-down gates active high
ACTIVE_LOW = {"a": True, "b": False, "c": True, "d": False}


# Delay line at one trim code

# Arm and fire fall soon after the pulse, arm first as the sequencer orders them,
# so that the reset of the delay line is timed in the same transient (s)
DISARM_AT = pulse.FIRE_AT + 2.5e-9
UNFIRE_AT = pulse.FIRE_AT + 3.5e-9
DELAY_STOP = UNFIRE_AT + 1.5e-9
DELAY_VECTORS = "v(fire) v(t1) v(t2) v(t3) v(tap_a) v(tap_b) v(tap_c) v(tap_d)"


def delay_deck(context, code):
    """pg_bias and pg_delay at one trim code, loaded by pg_edge and pg_output, fired once per polarity from the asleep state."""
    vdd = context.vdd
    runs = "\n".join(pulse.rerun(vdd, DELAY_VECTORS, DELAY_STOP, f"delay_{name}.txt", polarity=polarity)
                     for polarity, name in pulse.POLARITIES.items())
    return f"""{pulse.preamble(context, f"pg_delay block at trim code {code}", (), code, ["spice/pg_delay.spice"], BENCH_CELLS)}
* Wake, arm and fire through kit buffers as the sequencer orders them
{pulse.driver("en", "bias_en", pulse.pwl([(0, 0), (pulse.WAKE_AT, 1)], vdd))}
{pulse.driver("arm", "arm", pulse.pwl([(0, 0), (pulse.ARM_AT, 1), (DISARM_AT, 0)], vdd))}
{pulse.driver("fire", "fire", pulse.pwl([(0, 0), (pulse.FIRE_AT, 1), (UNFIRE_AT, 0)], vdd))}
{pulse.driver("pol", "pol_q", "DC 0")}

* Bias and delay line, loaded by the tap logic and the output stage
Xbias vdd 0 ibias bias_en trim0 trim1 trim2 vbn vcn pg_bias
Xdelay vdd 0 bias_en fire vbn vcn t1 t2 t3 pg_delay
Xedge vdd 0 t1 t2 t3 arm pol_q tap_a tap_b tap_c tap_d pg_edge
Xout vdd 0 bias_en tap_a tap_b tap_c tap_d outp outn pg_output
Xpadp outp loadp pad_load
Xpadn outn loadn pad_load

* Wire loads as in pg_core
Cwvbn vbn 0 6f
Cwvcn vcn 0 6f
Cwt1 t1 0 2f
Cwt2 t2 0 2f
Cwt3 t3 0 2f
Cwtapa tap_a 0 3f
Cwtapb tap_b 0 3f
Cwtapc tap_c 0 3f
Cwtapd tap_d 0 3f
Cwen bias_en 0 4f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {DELAY_VECTORS}
{runs}
.endc
.end
"""


def delay_timing(tables, vdd):
    """Fire-to-t1 delay, tap spacings, reset time and tap logic delay, each the mean of both polarities (ps).

    tables maps each polarity (0 or 1) to its transient's table.
    """
    level = vdd / 2
    found = {"first": [], "spacing1": [], "spacing2": [], "reset": [], "logic": []}
    for polarity, table in tables.items():
        time = measure.column(table, "time")
        fire = measure.column(table, "v(fire)")
        taps = {name: measure.column(table, f"v({name})") for name in ("t1", "t2", "t3")}
        commands = {tap: measure.column(table, f"v(tap_{tap})") for tap in "abcd"}
        after = pulse.FIRE_AT - 0.2e-9
        fired = measure.crossing(time, fire, level, True, after)
        rises = {name: measure.crossing(time, value, level, True, after) for name, value in taps.items()}
        if not rises["t1"] < rises["t2"] < rises["t3"]:
            raise measure.MeasureError(f"delay taps of the {pulse.POLARITIES[polarity]} pulse do not rise in order")
        found["first"].append(rises["t1"] - fired)
        found["spacing1"].append(rises["t2"] - rises["t1"])
        found["spacing2"].append(rises["t3"] - rises["t2"])
        unfired = measure.crossing(time, fire, level, False, UNFIRE_AT - 0.2e-9)
        found["reset"].append(max(measure.crossing(time, value, level, False, unfired) for value in taps.values()) - unfired)
        for tap, source in TURN_ON[polarity].items():
            found["logic"].append(measure.crossing(time, commands[tap], level, True, after) - rises[source])
    return {name: 1e12 * float(np.mean(values)) for name, values in found.items()}


# Output stage

def output_deck(context, spacing1_ps, spacing2_ps):
    """pg_output into the pad load, its tap commands stepped through kit buffers one measured spacing apart."""
    vdd = context.vdd
    bench_cells = context.kit_cells(BENCH_CELLS)
    on = {"a": FIRST_COMMAND, "b": FIRST_COMMAND + spacing1_ps * 1e-12, "c": FIRST_COMMAND + spacing1_ps * 1e-12,
          "d": FIRST_COMMAND + (spacing1_ps + spacing2_ps) * 1e-12}
    commands = []
    for tap in "abcd":
        start = on[tap]
        commands.append(f"V{tap} {tap}_src 0 PWL(0 0 {start:.5g} 0 {start + COMMAND_EDGE:.5g} {vdd:g} "
                        f"{RELEASE:.5g} {vdd:g} {RELEASE + COMMAND_EDGE:.5g} 0)")
        commands.append(f"Xfirst_{tap} {tap}_src 0 0 vbench vbench {tap}_first sky130_fd_sc_hd__buf_2")
        commands.append(f"Xsecond_{tap} {tap}_first 0 0 vbench vbench {tap}_second sky130_fd_sc_hd__buf_8")
        commands += [f"Xlast{index}_{tap} {tap}_second 0 0 vbench vbench tap_{tap} sky130_fd_sc_hd__buf_16"
                     for index in range(1, 5)]
    loads = []
    for tap in "ac":
        loads += [f"Xload1_{tap} tap_{tap} 0 0 vbench vbench {tap}_load1 sky130_fd_sc_hd__inv_16",
                  f"Xload2_{tap} tap_{tap} 0 0 vbench vbench {tap}_load2 sky130_fd_sc_hd__inv_16",
                  f"Xload3_{tap} tap_{tap} 0 0 vbench vbench {tap}_load3 sky130_fd_sc_hd__inv_8"]
    saved = ("v(tap_a) v(tap_b) v(tap_c) v(tap_d) v(xout.gate_a) v(xout.gate_b) v(xout.gate_c) v(xout.gate_d) "
             "v(xout.legp) v(xout.legn) v(outp) v(outn) i(vsensep) i(vsensen) v(xout.vdd_sw)")
    newline = "\n"
    return f"""* pg_output block into the pad load
{context.includes(bench_cells, "benches/pad_load.spice")}

* Supplies: the output stage, and the bench's own buffers
Vsupply vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}

* Header enabled through a bench source resistance
Ven bias_en_src 0 {{vdd}}
Ren bias_en_src bias_en 1k

* Tap commands as active-high steps, each through buf_2, buf_8 and four buf_16 as in the output bench
{newline.join(commands)}

* Load A and C as pg_edge does
{newline.join(loads)}

* Output stage, its outputs sensed into the pad load
Xout vdd 0 bias_en tap_a tap_b tap_c tap_d outp outn pg_output
Vsensep outp outp_pad 0
Vsensen outn outn_pad 0
Xpadp outp_pad loadp pad_load
Xpadn outn_pad loadn pad_load

* Small-signal look into outp, silent in the transient
Iprobe 0 outp DC 0 AC 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 5 {AC_LOW:g} {AC_HIGH:g}
let out_re = real(v(outp))
let out_im = imag(v(outp))
let leg_re = real(v(xout.legp))
let leg_im = imag(v(xout.legp))
let sense_re = real(i(vsensep))
let sense_im = imag(i(vsensep))
wrdata output_ac.txt out_re out_im leg_re leg_im sense_re sense_im
destroy all
save {saved}
tran 1p {OUTPUT_STOP:.4g}
wrdata output.txt {saved}
.endc
.end
"""


def coupling_network(table):
    """Coupling, outp and leg capacitance and keeper resistance from the look into outp.

    A unit current into outp splits into outp's own capacitance, the pad load (sensed)
    and the coupling capacitor into the leg, which the keeper and the leg capacitance
    load. With r = v(leg) / v(outp) and y = (1 - i(sense)) / v(outp), the coupling
    capacitance is Re(y) / (w Im(r)), outp's own is Im(y) / w - Cc Re(1 - r), and the
    leg admittance is j w Cc (1 - r) / r. The median over the sweep is kept.
    """
    frequency = measure.column(table, "frequency")
    out = measure.column(table, "out_re") + 1j * measure.column(table, "out_im")
    leg = measure.column(table, "leg_re") + 1j * measure.column(table, "leg_im")
    sense = measure.column(table, "sense_re") + 1j * measure.column(table, "sense_im")
    if np.any(np.abs(out) == 0) or np.any(np.abs(leg) == 0):
        raise measure.MeasureError("small-signal look into outp has a zero voltage")
    omega = 2 * np.pi * frequency
    ratio = leg / out
    admittance = (1 - sense) / out
    coupling = admittance.real / (omega * ratio.imag)
    output = admittance.imag / omega - coupling * (1 - ratio).real
    leg_admittance = 1j * omega * coupling * (1 - ratio) / ratio
    found = {"COUPLING_F": float(np.median(coupling)), "OUTPUT_F": float(np.median(output)),
             "LEG_F": float(np.median(leg_admittance.imag / omega)),
             "KEEPER_OHM": float(1 / np.median(leg_admittance.real))}
    if not all(np.isfinite(value) and value > 0 for value in found.values()):
        raise measure.MeasureError(f"coupling network is not physical: {found}")
    return found


def tap_current(time, leg, out, sense, network):
    """Net current that the taps push into a leg: its own capacitance, the keeper and the coupling path."""
    into_coupling = sense + network["OUTPUT_F"] * np.gradient(out, time)
    return network["LEG_F"] * np.gradient(leg, time) + leg / network["KEEPER_OHM"] + into_coupling


def on_resistance(voltage, current):
    """Resistance through the origin that best gives the current from the voltage across a tap."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    if len(current) < 5:
        raise measure.MeasureError(f"only {len(current)} samples with the tap fully on")
    resistance = float(np.sum(voltage * current) / np.sum(current * current))
    if not np.isfinite(resistance) or resistance <= 0:
        raise measure.MeasureError(f"tap on-resistance {resistance:g} ohm is not physical")
    return resistance


def reservoir(time, supply, drawn, rest):
    """Header resistance and reservoir capacitance of the switched supply.

    The reservoir gives what the header does not: drawn = (rest - supply) / R - C dsupply/dt,
    solved for R and C by least squares.
    """
    slope = np.gradient(supply, time)
    system = np.vstack([rest - supply, -slope]).T
    solution, *_ = np.linalg.lstsq(system, drawn, rcond=None)
    conductance, capacitance = solution
    if conductance <= 0 or capacitance <= 0:
        raise measure.MeasureError(f"switched supply fit is not physical ({conductance:g} S, {capacitance:g} F)")
    return float(1 / conductance), float(capacitance)


def opening(time, share, after):
    """Time at which a conductance, given as a share of its on value, first rises through half."""
    return measure.crossing(time, share, 0.5, True, measure.crossing(time, share, 0.1, True, after))


def output_figures(table, network, vdd, spacing1_ps, spacing2_ps):
    """Gate delay, conduction lags and edge, switched supply and tap resistances from the output deck."""
    time = measure.column(table, "time")
    gates = {tap: measure.column(table, f"v(xout.gate_{tap})") for tap in "abcd"}
    commands = {tap: measure.column(table, f"v(tap_{tap})") for tap in "abcd"}
    low, half, high = 0.1 * vdd, 0.5 * vdd, 0.9 * vdd
    after = FIRST_COMMAND - 0.1e-9
    lobe = max(spacing1_ps, spacing2_ps) * 1e-12

    # Time each gate's half-supply crossings
    delays, edges, gate_on, gate_off = [], [], {}, {}
    for tap in "abcd":
        rising = not ACTIVE_LOW[tap]
        command = measure.crossing(time, commands[tap], half, True, after)
        gate_on[tap] = measure.crossing(time, gates[tap], half, rising, command)
        gate_off[tap] = measure.crossing(time, gates[tap], half, not rising, gate_on[tap])
        delays.append(gate_on[tap] - command)
        start = measure.crossing(time, gates[tap], low if rising else high, rising, command)
        done = measure.crossing(time, gates[tap], high if rising else low, rising, start)
        edges.append((done - start) / 0.8)

    # Net current that the taps push into each leg
    supply = measure.column(table, "v(xout.vdd_sw)")
    rest = float(np.mean(measure.window(time, supply, 0.5e-9, FIRST_COMMAND)[1]))
    legs = {}
    for leg in "pn":
        voltage = measure.column(table, f"v(xout.leg{leg})")
        current = tap_current(time, voltage, measure.column(table, f"v(out{leg})"),
                              measure.column(table, f"i(vsense{leg})"), network)
        legs[leg] = (voltage, current)

    # Pull-up conductance over its window, where the pull-down is still off; its
    # on-resistance gives the same conductance-time as the measured window
    # between its half-conductance points
    up_lags, up_ohms, down_lags, pull_down_v, pull_down_i = [], [], [], [], []
    for leg, up, down in (("p", "a", "b"), ("n", "c", "d")):
        voltage, current = legs[leg]
        part = (time > gate_on[up] - lobe / 2) & (time < gate_off[up] + lobe / 2)
        conductance = np.where(part, current / np.maximum(supply - voltage, 0.1), 0.0)
        share = np.clip(conductance / np.max(conductance), 0, None)
        opened = opening(time, share, gate_on[up] - lobe / 2)
        closed = measure.crossing(time, share, 0.5, False, measure.crossing(time, share, 0.9, True, opened))
        up_lags += [opened - gate_on[up], gate_off[up] - closed]
        charge = np.trapezoid(share[part], time[part]) * np.max(conductance)
        up_ohms.append((closed - opened) / charge)

        # Pull-down resistance once it is fully on, then its conduction lag
        settled = (gates[down] > high) & (gates[up] > high) & (time > gate_on[down] + lobe / 2) & \
            (time < gate_on[down] + 2 * lobe)
        pull_down_v.append(voltage[settled])
        pull_down_i.append(-current[settled])
    pull_down = on_resistance(np.concatenate(pull_down_v), np.concatenate(pull_down_i))
    for leg, down in (("p", "b"), ("n", "d")):
        voltage, current = legs[leg]
        part = (time > gate_on[down] - lobe / 4) & (time < gate_on[down] + lobe) & (voltage > 0.01)
        share = np.where(part, -current * pull_down / np.maximum(voltage, 0.01), 0.0)
        opened = opening(time, share, gate_on[down] - lobe / 4)
        down_lags.append(opened - gate_on[down])

    # Current drawn from the switched supply, at the samples where each pull-up is
    # either fully off or fully on alone, so that the leg current is its own
    drawn = np.zeros_like(time)
    clean = (time > gate_on["a"] - 0.1e-9) & (time < RELEASE)
    for leg, up, down in (("p", "a", "b"), ("n", "c", "d")):
        alone = (gates[up] < low) & (gates[down] < low)
        drawn += np.where(alone, legs[leg][1], 0.0)
        clean &= alone | (gates[up] > high)
    header, reserve = reservoir(time[clean], supply[clean], drawn[clean], rest)
    return {"driver_ps": 1e12 * float(np.mean(delays)), "UP_LAG_PS": 1e12 * float(np.mean(up_lags)),
            "DOWN_LAG_PS": 1e12 * float(np.mean(down_lags)), "EDGE_PS": 1e12 * float(np.mean(edges)),
            "SUPPLY_V": rest, "HEADER_OHM": header, "RESERVE_F": reserve,
            "PULL_UP_OHM": float(np.mean(up_ohms)), "PULL_DOWN_OHM": pull_down}


# Parameters

def characterise(context, code):
    """Measure every parameter of pulse_model at the corner of the run and the given trim code."""
    say(f"{context.corner}: characterising the delay line at code {code}")
    context.simulate(f"delay_code{code}", delay_deck(context, code))
    tables = {polarity: measure.read_table(context.folder / f"delay_{name}.txt") for polarity, name in pulse.POLARITIES.items()}
    timing = delay_timing(tables, context.vdd)
    say(f"{context.corner}: fire to t1 {timing['first']:.1f} ps, spacings {timing['spacing1']:.1f} and "
        f"{timing['spacing2']:.1f} ps, reset {timing['reset']:.1f} ps, tap logic {timing['logic']:.1f} ps")

    say(f"{context.corner}: characterising the output stage")
    context.simulate("output", output_deck(context, timing["spacing1"], timing["spacing2"]))
    network = coupling_network(measure.read_table(context.folder / "output_ac.txt"))
    stage = output_figures(measure.read_table(context.folder / "output.txt"), network, context.vdd,
                           timing["spacing1"], timing["spacing2"])

    parameters = {
        "FIRE_TO_T1_PS": timing["first"], "SPACING1_PS": timing["spacing1"], "SPACING2_PS": timing["spacing2"],
        "RESET_PS": timing["reset"], "TAP_PS": timing["logic"] + stage["driver_ps"],
    }
    parameters.update({name: value for name, value in stage.items() if name in PARAMETERS})
    parameters.update(network)
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise BenchError(f"characterisation left {', '.join(missing)} unmeasured")
    bad = [name for name in PARAMETERS if not (np.isfinite(parameters[name]) and parameters[name] > 0)]
    if bad:
        raise BenchError(f"characterisation gave parameters that are not positive: {', '.join(bad)}")
    for name in PARAMETERS:
        say(f"{context.corner}: {name} = {parameters[name]:.5g}")
    return parameters


# Model runs

def run_model(folder, parameters, stimulus=None, name="model", top=TOP, table_name=MODEL_TABLE):
    """Compile a model testbench with the parameters, run it and return the path of the table it writes."""
    folder = Path(folder).resolve()
    settings = {key: float(value) if isinstance(value, np.floating) else value for key, value in parameters.items()}
    settings.update(stimulus or {})
    sources = [ROOT / "model" / "pulse_model.sv", ROOT / "model" / f"{top}.sv"]
    compiled = icarus.compile_bench(folder, top, sources, settings, name, kit=False)
    table = folder / table_name
    table.unlink(missing_ok=True)
    icarus.run_bench(folder, compiled, name, MODEL_TIMEOUT_S)
    if not table.is_file():
        raise BenchError(f"the model wrote no {table_name}; see {folder / name}.log")
    return table


def read_model_table(path):
    """Read the table that model_tb writes: time, vdiff, outp and outn."""
    table = measure.read_table(path)
    for name in ("time", "vdiff"):
        measure.column(table, name)
    return table


def pp_error_pct(model_mv, core_mv):
    """Error of the model's peak to peak against the transistors, as a share of the latter."""
    if core_mv <= 0:
        raise measure.MeasureError("core peak to peak must be positive")
    return 100.0 * abs(model_mv - core_mv) / core_mv


# Comparison with the transistors

# Stimulus of model_tb (s): one pulse of each polarity, the second HALF later.
# The model keeps no bias state, so the two pulses are alike in shape to pulses
# fired from the asleep state.
MODEL_ARM, MODEL_FIRE, MODEL_DISARM, MODEL_UNFIRE = 0.5e-9, 1.5e-9, 3.5e-9, 4.5e-9
MODEL_HALF = 5e-9
MODEL_STOP = 2 * MODEL_HALF + 0.5e-9


def stimulus():
    """Arm and fire timing of model_tb, in the testbench's picoseconds."""
    return {"ARM_PS": 1e12 * MODEL_ARM, "FIRE_PS": 1e12 * MODEL_FIRE, "DISARM_PS": 1e12 * MODEL_DISARM,
            "UNFIRE_PS": 1e12 * MODEL_UNFIRE, "HALF_PS": 1e12 * MODEL_HALF,
            "POLARITY_PS": 1e12 * (MODEL_HALF - 0.2e-9), "STOP_PS": 1e12 * MODEL_STOP}


def model_pulses(table):
    """Peak to peak (mV) and PSD peak (GHz) of the model's positive and negative pulse.

    Each window runs from 1 ns before fire to 3 ns after it, as in the pulse bench.
    """
    time = measure.column(table, "time")
    vdiff = measure.column(table, "vdiff")
    found = []
    for offset in (0.0, MODEL_HALF):
        part_time, part = measure.window(time, vdiff, offset + MODEL_FIRE - 1e-9, offset + MODEL_FIRE + 3e-9)
        if measure.peak_to_peak(part) <= 0:
            raise measure.MeasureError(f"the model gave no pulse after {offset + MODEL_FIRE:g} s")
        found.append({"pp_mv": 1e3 * measure.peak_to_peak(part), "psd_ghz": measure.psd_peak(part_time, part)[0],
                      "sign": measure.polarity(part_time, part)})
    return found


def agreement(model, core):
    """Worse polarity's pp error, with the model and core pp of that polarity, from lists of two figure dicts."""
    if len(model) != 2 or len(core) != 2:
        raise measure.MeasureError("agreement needs the positive and the negative pulse of both")
    errors = [(pp_error_pct(mine["pp_mv"], theirs["pp_mv"]), mine["pp_mv"], theirs["pp_mv"])
              for mine, theirs in zip(model, core)]
    return measure.worst(errors, key=lambda entry: entry[0])
