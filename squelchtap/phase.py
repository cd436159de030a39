"""Request phase sweep of the whole circuit"""

import numpy as np

from . import event, measure, pulse
from .bench import figure, say

# Request times after a rising clock edge at the source (ns), finer near the edge
PHASES_NS = [-0.4, -0.3, -0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7,
             0.72, 0.74, 0.76, 0.78, 0.8, 0.85, 0.9, 0.95, 1.0, 1.25, 1.5, 1.75, 1.9, 2.0, 2.1, 2.25, 2.5, 3.0, 3.5]
EDGE = event.FIRST_EDGE + 5 * event.PERIOD
AFTER = 26e-9

PROBES = {"busy": "v(busy)", "req": "v(req)", "clk": "v(clk)", "fire": "v(xtop.fire)"}


def label(phase_ns):
    """Figure name suffix for a phase, such as p0150 or m0100 (ps)."""
    return ("m" if phase_ns < 0 else "p") + f"{abs(round(phase_ns * 1000)):04d}"


def timing(context, phase_ns, code):
    """Request to fire and request to first lobe peak for one request phase."""
    rise = EDGE + phase_ns * 1e-9
    name = f"phase_{label(phase_ns)}"
    deck = event.top_deck(context, code, [(rise, rise + 1e-9, 0)], rise + AFTER, PROBES, f"{name}.txt")
    context.simulate(name, deck)
    table = measure.read_table(context.folder / f"{name}.txt")
    vdd = context.vdd
    time = measure.column(table, "time")
    req_at = measure.crossing(time, measure.column(table, PROBES["req"]), vdd / 2, True, rise - 0.5e-9)
    clk = measure.column(table, PROBES["clk"])
    edges = [edge for edge in measure.crossings(time, clk, vdd / 2, True) if edge <= req_at]
    fire_at = measure.crossing(time, measure.column(table, PROBES["fire"]), vdd / 2, True, req_at)
    diff = measure.column(table, "v(loadp)") - measure.column(table, "v(loadn)")
    part_time, part = measure.window(time, diff, fire_at, min(fire_at + 5e-9, time[-1]))
    peak_at = measure.first_lobe_peak(part_time, part)
    return {
        "phase": req_at - edges[-1] if edges else float("nan"),
        "fire": fire_at - req_at,
        "wake": peak_at - req_at,
        "pp_mv": 1e3 * measure.peak_to_peak(part),
        "sign": measure.polarity(part_time, part),
    }


def run(context):
    results, code = pulse.choose(context, "search")
    say(f"{context.corner}: trim code {code} chosen")
    found = {}
    for phase_ns in PHASES_NS:
        found[phase_ns] = timing(context, phase_ns, code)
        one = found[phase_ns]
        say(f"request {phase_ns:+.2f} ns after the source edge ({1e9 * one['phase']:.3f} ns after clk): "
            f"fire after {1e9 * one['fire']:.2f} ns, first lobe peak after {1e9 * one['wake']:.2f} ns, "
            f"{one['pp_mv']:.0f} mVpp, sign {one['sign']:+d}")
        figure(f"fire_ns_{label(phase_ns)}", 1e9 * one["fire"])
        figure(f"wake_ns_{label(phase_ns)}", 1e9 * one["wake"])
    slowest = max(found, key=lambda phase_ns: found[phase_ns]["wake"])
    figure("trim_code", code)
    figure("slowest_phase_ns", slowest)
    figure("slowest_fire_ns", 1e9 * found[slowest]["fire"])
    figure("slowest_wake_ns", 1e9 * found[slowest]["wake"])
    figure("fastest_wake_ns", 1e9 * min(one["wake"] for one in found.values()))
    figure("wrong_sign_pulses", int(np.sum([one["sign"] != 1 for one in found.values()])))
