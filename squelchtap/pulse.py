"""Trim search on pg_core"""

import numpy as np

from . import measure
from .bench import BenchError, figure, say

CODES = range(8)
BUFFER = "sky130_fd_sc_hd__buf_2"

# Bench timing for one polarity (s): arm, fire, arm off, fire off
ARM_AT, FIRE_AT, DISARM_AT, UNFIRE_AT = 0.5e-9, 1.5e-9, 3.5e-9, 4.5e-9
HALF = 5e-9
STOP = 2 * HALF + 0.5e-9

# Core probes, as named in pg_core and pg_output
PROBES = {
    "t1": "v(xcore.t1)", "t2": "v(xcore.t2)", "t3": "v(xcore.t3)",
    "gate_a": "v(xcore.xout.gate_a)", "gate_b": "v(xcore.xout.gate_b)",
    "gate_c": "v(xcore.xout.gate_c)", "gate_d": "v(xcore.xout.gate_d)",
}


def driver(name, node, source):
    """A kit buffer on the bench supply, fed by an ideal source with real edges."""
    return f"V{name} {name}_src 0 {source}\nXdrv_{name} {name}_src 0 0 vbench vbench {node} {BUFFER}"


def clock(vdd, first_edge, period):
    """PULSE text for the bench clock.

    A high time of exactly half a period minus the edge puts two breakpoints a rounding
    error apart, which ends the run with a time step too small, so they are kept 40 ps apart.
    """
    return f"PULSE(0 {vdd:g} {first_edge:.4g} 60p 60p {period / 2 - 100e-12:.4g} {period:.4g})"


def transient(saved, step, stop, table):
    """Control block of one transient that writes the saved vectors to a table."""
    return f"""set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved}
tran {step} {stop:.4g}
wrdata {table} {saved}"""


def pwl(points, vdd, edge=50e-12):
    """PWL text for a logic level list of (time, level) steps with the given edge."""
    words = ["0", f"{points[0][1] * vdd:g}"]
    for time, level in points[1:]:
        words += [f"{time:.4g}", words[-1], f"{time + edge:.4g}", f"{level * vdd:g}"]
    return "PWL(" + " ".join(words) + ")"


def core_deck(context, code_lines, with_gates=True):
    """pg_core with the pad load, awake, firing one pulse of each polarity per transient."""
    vdd = context.vdd
    bench_cells = context.kit_cells([BUFFER])
    arm = [(0, 0), (ARM_AT, 1), (DISARM_AT, 0), (HALF + ARM_AT, 1), (HALF + DISARM_AT, 0)]
    fire = [(0, 0), (FIRE_AT, 1), (UNFIRE_AT, 0), (HALF + FIRE_AT, 1), (HALF + UNFIRE_AT, 0)]
    polarity = [(0, 0), (HALF - 0.2e-9, 1)]
    return f"""* pg_core pulse bench
{context.includes(bench_cells, "benches/pad_load.spice", "spice/pg_delay.spice", "spice/pg_core.spice")}

* Supplies and bench bias
Vsupply vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Ibias 0 ibias {{ibias}}
Cpin ibias 0 0.25p

* Static inputs through bench resistance
Ven bias_en_src 0 {{vdd}}
Ren bias_en_src bias_en 1k
Vtrim0 trim0_src 0 0
Vtrim1 trim1_src 0 0
Vtrim2 trim2_src 0 0
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k

* Timed inputs through kit buffers
{driver("arm", "arm", pwl(arm, vdd))}
{driver("fire", "fire", pwl(fire, vdd))}
{driver("pol", "pol_q", pwl(polarity, vdd))}

Xcore vdd 0 ibias bias_en trim0 trim1 trim2 fire arm pol_q outp outn pg_core
Xpadp outp loadp pad_load
Xpadn outn loadn pad_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saved_vectors(with_gates)}
{code_lines}
.endc
.end
"""


def saved_vectors(with_gates=True):
    saved = ["v(loadp)", "v(loadn)", "i(vsupply)"] + [PROBES[key] for key in ("t1", "t2", "t3")]
    if with_gates:
        saved += [PROBES[key] for key in ("gate_a", "gate_b", "gate_c", "gate_d")]
    return " ".join(saved)


def code_block(code, vdd, name, saved):
    bits = [(code >> bit) & 1 for bit in range(3)]
    lines = [f"alter @vtrim{bit}[dc] = {level * vdd:g}" for bit, level in enumerate(bits)]
    lines += [f"tran 1p {STOP:.4g}", f"wrdata {name}_code{code}.txt {saved}", "destroy all"]
    return "\n".join(lines)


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


def polarity_figures(table, offset, vdd, with_gates=True):
    """Figures of the pulse fired at FIRE_AT + offset."""
    time = measure.column(table, "time")
    diff = measure.column(table, "v(loadp)") - measure.column(table, "v(loadn)")
    start, stop = offset + ARM_AT, offset + UNFIRE_AT
    part_time, part = measure.window(time, diff, start, stop)
    peak, low, high, width = measure.psd_peak(part_time, part)
    result = {
        "pp_mv": 1e3 * measure.peak_to_peak(part),
        "peak_mv": 1e3 * float(np.max(np.abs(part))),
        "sign": measure.polarity(part_time, part),
        "psd_ghz": peak, "bw_ghz": width, "band_low_ghz": low, "band_high_ghz": high,
    }
    nodes = [measure.column(table, PROBES[key]) for key in ("t1", "t2", "t3")]
    lobe1, lobe2 = spacing(time, *nodes, vdd, offset + FIRE_AT - 0.1e-9)
    result["lobe1_ps"], result["lobe2_ps"] = 1e12 * lobe1, 1e12 * lobe2
    if with_gates:
        gates = {key: measure.column(table, PROBES[key]) for key in ("gate_a", "gate_b", "gate_c", "gate_d")}
        result["overlap_ps"] = 1e12 * max(overlap(time, gates["gate_a"], gates["gate_b"], vdd, start, stop),
                                          overlap(time, gates["gate_c"], gates["gate_d"], vdd, start, stop))
    return result


def search(context, name="pulse", with_gates=True):
    """Fire both polarities at every trim code, and return the figures by code and the chosen code."""
    blocks = "\n".join(code_block(code, context.vdd, name, saved_vectors(with_gates)) for code in CODES)
    context.simulate(name, core_deck(context, blocks, with_gates))
    results, unusable = {}, []
    for code in CODES:
        table = measure.read_table(context.folder / f"{name}_code{code}.txt")
        positive = polarity_figures(table, 0.0, context.vdd, with_gates)
        negative = polarity_figures(table, HALF, context.vdd, with_gates)
        say(f"code {code}: {positive['pp_mv']:.0f}/{negative['pp_mv']:.0f} mVpp, PSD peak {positive['psd_ghz']:.2f}/"
            f"{negative['psd_ghz']:.2f} GHz, lobes {positive['lobe1_ps']:.0f}/{positive['lobe2_ps']:.0f} ps")

        # Keep a code whose pulses come out with the wrong sign out of the choice
        if positive["sign"] != 1 or negative["sign"] != -1:
            say(f"code {code}: signs {positive['sign']} and {negative['sign']}, not +1 and -1; not a candidate")
            unusable.append(code)
            continue
        results[code] = (positive, negative)
    figure("unusable_codes", len(unusable))
    if not results:
        raise BenchError("no trim code gave pulses of both signs")
    chosen = measure.choose_code({code: (pair[0]["psd_ghz"], pair[1]["psd_ghz"]) for code, pair in results.items()})
    return results, chosen


def report(results, chosen, with_gates=True):
    """Print the pulse figures at the chosen code, each the worse polarity."""
    pair = results[chosen]
    figure("trim_code", chosen)
    figure("diff_pp_mv", measure.worst((side["pp_mv"] for side in pair), largest=False))
    figure("psd_peak_ghz", measure.worst((side["psd_ghz"] for side in pair), key=measure.band_distance))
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
