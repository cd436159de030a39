"""Pulse bench and trim search on pg_core"""

import numpy as np

from . import measure
from .bench import BenchError, figure, say

CODES = range(8)
BUFFER = "sky130_fd_sc_hd__buf_2"

# Supply ports of pg_core, one per block
CORE_BLOCKS = ("bias", "delay", "edge", "out")

# Product timing from the asleep state (s). bias_en rises, and arm and fire
# follow at the sequencer's shortest interval, gated edges 2 and 3 after a
# request whose opening runt the synchronizer takes. The latest runt cutoff,
# 1.455 ns after a clock edge at ff_cold (phase sweep), puts fire 10.55 ns
# after the request and about 10.3 ns after bias_en.
WAKE_AT = 0.5e-9
ARM_AT = WAKE_AT + 6.3e-9
FIRE_AT = WAKE_AT + 10.3e-9
STOP = FIRE_AT + 3e-9

# Largest time step of a pulse transient. Against a 1 ps cap, 5 ps runs 4.7
# times faster and moved the output by +0.3% and the PSD peak by -0.1% (tt,
# code 3), less than the 5 MHz resolution of the PSD peak's grid.
MAX_STEP = 5e-12

# PSD peak times the mean tap spacing of the delay lines alone, which sets the
# predicted code (0.385 and 0.386 at codes 3 and 4 at tt, pulse bench and
# delay lines of one schematic run); the codes either side are fired anyway
PEAK_TIMES_SPACING = 0.386

# Core probes, as named in pg_core and pg_output
PROBES = {
    "t1": "v(xcore.t1)", "t2": "v(xcore.t2)", "t3": "v(xcore.t3)",
    "gate_a": "v(xcore.xout.gate_a)", "gate_b": "v(xcore.xout.gate_b)",
    "gate_c": "v(xcore.xout.gate_c)", "gate_d": "v(xcore.xout.gate_d)",
}
POLARITIES = {0: "positive", 1: "negative"}


# Shared deck parts

def driver(name, node, source):
    """A kit buffer on the bench supply, fed by an ideal source with real edges."""
    return f"V{name} {name}_src 0 {source}\nXdrv_{name} {name}_src 0 0 vbench vbench {node} {BUFFER}"


def clock(vdd, first_edge, period):
    """PULSE text for the bench clock.

    A high time of exactly half a period minus the edge puts two breakpoints a rounding
    error apart, which ends the run with a time step too small, so they are kept 40 ps apart.
    """
    return f"PULSE(0 {vdd:g} {first_edge:.4g} 60p 60p {period / 2 - 100e-12:.4g} {period:.4g})"


def pwl(points, vdd, edge=50e-12):
    """PWL text for a logic level list of (time, level) steps with the given edge."""
    words = ["0", f"{points[0][1] * vdd:g}"]
    for time, level in points[1:]:
        words += [f"{time:.4g}", words[-1], f"{time + edge:.4g}", f"{level * vdd:g}"]
    return "PWL(" + " ".join(words) + ")"


def transient(saved, stop, table, step=MAX_STEP):
    """Control block of one transient that writes the saved vectors to a table."""
    return f"""set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran {step:.4g} {stop:.4g}
wrdata {table} {saved}"""


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


def trim_sources(code, vdd):
    """Static trim pins through bench resistance."""
    return "\n".join(f"Vtrim{bit} trim{bit}_src 0 {level * vdd:g}\nRtrim{bit} trim{bit}_src trim{bit} 1k"
                     for bit, level in enumerate(code_bits(code)))


def preamble(context, title, blocks, code, files=(), kit_cells=(BUFFER,)):
    """Title, includes, the supply of each block through its own sense source, the bench bias and the trim pins.

    Vsupply feeds every block, so its current is the single-supply figure and
    each Vsense_BLOCK gives that block's share.
    """
    bench_cells = context.kit_cells(list(kit_cells))
    senses = "\n".join(f"Vsense_{block} vdd_{block} vdd 0" for block in blocks)
    return f"""* {title}
{context.includes(bench_cells, "benches/pad_load.spice", *files)}

* Supplies, one sense source per block
Vsupply vdd 0 {{vdd}}
{senses}
Vbench vbench 0 {{vdd}}

* Bench bias current
Ibias 0 ibias {{ibias}}
Cpin ibias 0 0.25p

* Static trim through bench resistance
{trim_sources(code, context.vdd)}
"""


def supply_vectors(blocks):
    return ["i(vsupply)"] + [f"i(vsense_{block})" for block in blocks]


def rerun(vdd, saved, stop, table, code=None, polarity=None):
    """Control lines of one more transient from a fresh operating point, with the trim pins or pol_q set first."""
    lines = []
    if code is not None:
        lines += [f"alter @vtrim{bit}[dc] = {level * vdd:g}" for bit, level in enumerate(code_bits(code))]
    if polarity is not None:
        lines.append(f"alter @vpol[dc] = {polarity * vdd:g}")
    lines += [f"tran {MAX_STEP:.4g} {stop:.4g}", f"wrdata {table} {saved}", "destroy all"]
    return "\n".join(lines)


# Pulse deck

def core_deck(context, runs, name, with_gates=True):
    """pg_core with the pad load, asleep at the operating point, then woken and fired once per transient.

    runs lists (code, polarity); each transient writes NAME_codeC_POLARITY.txt.
    """
    vdd = context.vdd
    saved = saved_vectors(with_gates)
    control = "\n".join(rerun(vdd, saved, STOP, table_name(name, code, polarity), code, polarity)
                        for code, polarity in runs)
    return f"""{preamble(context, "pg_core pulse bench", CORE_BLOCKS, 0, ["spice/pg_delay.spice", "spice/pg_core.spice"])}
* Wake, arm and fire through kit buffers; pol_q is static for each transient
{driver("en", "bias_en", pwl([(0, 0), (WAKE_AT, 1)], vdd))}
{driver("arm", "arm", pwl([(0, 0), (ARM_AT, 1)], vdd))}
{driver("fire", "fire", pwl([(0, 0), (FIRE_AT, 1)], vdd))}
{driver("pol", "pol_q", "DC 0")}

Xcore vdd_bias vdd_delay vdd_edge vdd_out 0 ibias bias_en trim0 trim1 trim2 fire arm pol_q outp outn pg_core
Xpadp outp loadp pad_load
Xpadn outn loadn pad_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
{control}
.endc
.end
"""


def table_name(name, code, polarity):
    return f"{name}_code{code}_{POLARITIES[polarity]}.txt"


def saved_vectors(with_gates=True):
    saved = ["v(loadp)", "v(loadn)"] + supply_vectors(CORE_BLOCKS) + [PROBES[key] for key in ("t1", "t2", "t3")]
    if with_gates:
        saved += [PROBES[key] for key in ("gate_a", "gate_b", "gate_c", "gate_d")]
    return " ".join(saved)


# Measurements

def spacing(time, t1, t2, t3, vdd, after):
    """Tap spacings t2 - t1 and t3 - t2 at half supply after fire rises."""
    level = vdd / 2
    edges = [measure.crossing(time, node, level, True, after) for node in (t1, t2, t3)]
    return edges[1] - edges[0], edges[2] - edges[1]


def overlap(time, gate_up, gate_down, vdd, start, stop):
    """Time that a leg's pull-up (active low) and pull-down (active high) are both on, at half supply."""
    part_time, up = measure.window(time, gate_up, start, stop)
    _, down = measure.window(time, gate_down, start, stop)
    grid, up = measure.uniform(part_time, up, 0.2e-12)
    _, down = measure.uniform(part_time, down, 0.2e-12)
    both = (up < vdd / 2) & (down > vdd / 2)
    return float(both.sum() * 0.2e-12)


def pulse_window(table):
    """Time and differential output from 1 ns before fire to the end of the run."""
    time = measure.column(table, "time")
    diff = measure.column(table, "v(loadp)") - measure.column(table, "v(loadn)")
    return measure.window(time, diff, FIRE_AT - 1e-9, STOP)


def pulse_figures(table, vdd, with_gates=True):
    """Figures of the one pulse of a transient."""
    time = measure.column(table, "time")
    part_time, part = pulse_window(table)
    peak, low, high, width = measure.psd_peak(part_time, part)
    result = {
        "pp_mv": 1e3 * measure.peak_to_peak(part),
        "peak_mv": 1e3 * float(np.max(np.abs(part))),
        "sign": measure.polarity(part_time, part),
        "psd_ghz": peak, "bw_ghz": width, "band_low_ghz": low, "band_high_ghz": high,
    }
    nodes = [measure.column(table, PROBES[key]) for key in ("t1", "t2", "t3")]
    lobe1, lobe2 = spacing(time, *nodes, vdd, FIRE_AT - 0.1e-9)
    result["lobe1_ps"], result["lobe2_ps"] = 1e12 * lobe1, 1e12 * lobe2
    if with_gates:
        gates = {key: measure.column(table, PROBES[key]) for key in ("gate_a", "gate_b", "gate_c", "gate_d")}
        start, stop = FIRE_AT - 1e-9, STOP
        result["overlap_ps"] = 1e12 * max(overlap(time, gates["gate_a"], gates["gate_b"], vdd, start, stop),
                                          overlap(time, gates["gate_c"], gates["gate_d"], vdd, start, stop))
    return result


# Trim search

def search(context, name="pulse", with_gates=True, codes=CODES):
    """Fire both polarities at each code, and return the figures by code and the codes with wrong signs."""
    codes = list(codes)
    runs = [(code, polarity) for code in codes for polarity in POLARITIES]
    context.simulate(name, core_deck(context, runs, name, with_gates))
    results, unusable = {}, []
    for code in codes:
        paths = [context.folder / table_name(name, code, polarity) for polarity in POLARITIES]
        positive, negative = (dict(pulse_figures(measure.read_table(path), context.vdd, with_gates), table=path)
                              for path in paths)
        say(f"{context.corner}: code {code}: {positive['pp_mv']:.0f}/{negative['pp_mv']:.0f} mVpp, PSD peak "
            f"{positive['psd_ghz']:.3f}/{negative['psd_ghz']:.3f} GHz, lobes {positive['lobe1_ps']:.1f}/"
            f"{positive['lobe2_ps']:.1f} and {negative['lobe1_ps']:.1f}/{negative['lobe2_ps']:.1f} ps")

        # Keep a code whose pulses come out with the wrong sign out of the choice
        if positive["sign"] != 1 or negative["sign"] != -1:
            say(f"code {code}: signs {positive['sign']} and {negative['sign']}, not +1 and -1; not a candidate")
            unusable.append(code)
            continue
        results[code] = (positive, negative)
    return results, unusable


def chosen(results):
    if not results:
        raise BenchError("no trim code gave pulses of both signs")
    return measure.choose_code({code: (pair[0]["psd_ghz"], pair[1]["psd_ghz"]) for code, pair in results.items()})


def full_search(context, name="pulse", with_gates=True):
    """Every code, as the trim table needs."""
    results, unusable = search(context, name, with_gates)
    figure("unusable_codes", len(unusable))
    return results, chosen(results)


# Code prediction from the delay line

def delay_deck(context):
    """pg_bias, pg_delay and pg_edge, woken from the asleep state and fired as in the pulse bench, once per trim code.

    One line with the trim altered between transients converges where eight
    lines side by side in one deck failed their operating point at ff_cold.
    """
    vdd = context.vdd
    saved = "v(t1) v(t2) v(t3)"
    runs = [rerun(vdd, saved, FIRE_AT + 1.5e-9, f"lines_code{code}.txt", code) for code in CODES]
    newline = "\n"
    return f"""{preamble(context, "delay line at every trim code", (), 0, ["spice/pg_delay.spice"])}
* Wake, arm and fire through kit buffers
{driver("en", "bias_en", pwl([(0, 0), (WAKE_AT, 1)], vdd))}
{driver("arm", "arm", pwl([(0, 0), (ARM_AT, 1)], vdd))}
{driver("fire", "fire", pwl([(0, 0), (FIRE_AT, 1)], vdd))}

* Bias, delay line and tap logic
Xbias vdd 0 ibias bias_en trim0 trim1 trim2 vbn vcn pg_bias
Xdelay vdd 0 bias_en fire vbn vcn t1 t2 t3 pg_delay
Xedge vdd 0 t1 t2 t3 arm 0 tap_a tap_b tap_c tap_d pg_edge

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
{newline.join(runs)}
.endc
.end
"""


def predict(context):
    """Tap spacing (ps) at every code, and the code predicted to put the PSD peak nearest the band centre."""
    context.simulate("lines", delay_deck(context))
    spacings = {}
    for code in CODES:
        table = measure.read_table(context.folder / f"lines_code{code}.txt")
        taps = [measure.column(table, f"v(t{tap})") for tap in (1, 2, 3)]
        spacings[code] = 1e12 * float(np.mean(spacing(measure.column(table, "time"), *taps, context.vdd,
                                                      FIRE_AT - 0.1e-9)))
    guess = min(CODES, key=lambda code: (measure.band_distance(1e3 * PEAK_TIMES_SPACING / spacings[code]), code))
    say(f"{context.corner}: tap spacing by code {', '.join(f'{spacings[code]:.1f}' for code in CODES)} ps; "
        f"code {guess} predicted")
    return spacings, guess


def choose(context, name="search", with_gates=False):
    """Predict the code from the delay line, then fire the codes either side until the best one lies between two tried.

    The PSD peak falls monotonically with the code, so the search only walks
    outward from a best code that sits at the end of those tried.
    """
    _, guess = predict(context)
    tried = [code for code in (guess - 1, guess, guess + 1) if code in CODES]
    results, unusable = search(context, f"{name}_confirm", with_gates, tried)
    while True:
        best = chosen(results)
        step = -1 if best == min(tried) else 1 if best == max(tried) else 0
        further = (min(tried) if step < 0 else max(tried)) + step
        if step == 0 or further not in CODES:
            break
        more, bad = search(context, f"{name}_code{further}", with_gates, [further])
        results.update(more)
        unusable += bad
        tried.append(further)
    figure("predicted_code", guess)
    say(f"{context.corner}: codes {sorted(tried)} fired, code {best} chosen")
    return results, best


def report(results, code, with_gates=True):
    """Print the pulse figures at the chosen code, each the worse polarity."""
    pair = results[code]
    figure("trim_code", code)
    figure("diff_pp_mv", measure.worst((side["pp_mv"] for side in pair), largest=False))
    figure("psd_peak_ghz", measure.worst((side["psd_ghz"] for side in pair), key=measure.band_distance))
    figure("psd_positive_ghz", pair[0]["psd_ghz"])
    figure("psd_negative_ghz", pair[1]["psd_ghz"])
    figure("polarity_psd_pct", 100 * (pair[1]["psd_ghz"] - pair[0]["psd_ghz"]) / pair[0]["psd_ghz"])
    figure("bw10_ghz", measure.worst((side["bw_ghz"] for side in pair), largest=False))
    figure("polarity_mismatch_pct", measure.mismatch_pct(pair[0]["peak_mv"], pair[1]["peak_mv"]))
    figure("lobe1_ps", measure.worst(side["lobe1_ps"] for side in pair))
    figure("lobe2_ps", measure.worst(side["lobe2_ps"] for side in pair))
    lobes = [value for side in pair for value in (side["lobe1_ps"], side["lobe2_ps"])]
    figure("lobe_skew_pct", 100 * (max(lobes) - min(lobes)) / np.mean(lobes))
    if with_gates:
        figure("leg_overlap_ps", max(side["overlap_ps"] for side in pair))
        worst_code = max(max(side["overlap_ps"] for side in results[code]) for code in results)
        figure("leg_overlap_all_codes_ps", worst_code)
