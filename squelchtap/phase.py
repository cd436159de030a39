"""Request phase of the whole circuit"""

import math

import numpy as np

from . import event, measure, pulse
from .bench import BenchError, cpu_seconds, figure, say

# Request edges, in clock periods after the first source edge. The short runs
# request two periods after reset rather than at the event bench's edge, which
# halves their cost; at tt both edges give the same cutoff to within 3 ps.
SWEEP_EDGE = 5
RUNT_EDGE = 2
AFTER = 26e-9

# Runt cutoff search, times after the source clock edge
EARLIEST = 0.2e-9
LATEST = 1.9e-9
RESOLUTION = 5e-12
PAST_CUTOFF = 20e-12

# run is judged one gated edge after the runt rather than sync right after it, so a
# metastable sync gets most of a clock period to resolve, as it does in the product.
# run rises about 1.3 ns after that edge at ss_cold.
JUDGE_AFTER = 3e-9
SETTLED = 0.5e-9

# Coarse request times over one clock period (s after the source edge)
COARSE = [0.5e-9 * step for step in range(8)]

CUTOFF_PROBES = {"sync": "v(xtop.xseq.sync)", "run": "v(xtop.xseq.run)"}
PROBES = {"busy": "v(busy)", "req": "v(req)", "clk": "v(clk)", "fire": "v(xtop.fire)"}


def label(offset):
    """Name suffix for a request time, such as p0150 or m0100 (ps)."""
    return ("m" if offset < 0 else "p") + f"{abs(round(offset * 1e12)):04d}"


def source_edge(periods):
    """Time of a rising edge of the bench clock at its source."""
    return event.FIRST_EDGE + periods * event.PERIOD


def taken(path, vdd, judge_at):
    """True where the opening runt took the request, False where the synchronizer missed it.

    One gated edge after the runt, sync holds the captured request in both cases, and
    run is already high only where the runt was taken. Both must sit at a clean level
    for the whole settling window before the judging time.
    """
    table = measure.read_table(path)
    time = measure.column(table, "time")
    _, sync = measure.window(time, measure.column(table, CUTOFF_PROBES["sync"]), judge_at - SETTLED, judge_at)
    _, run = measure.window(time, measure.column(table, CUTOFF_PROBES["run"]), judge_at - SETTLED, judge_at)
    if np.min(sync) < 0.9 * vdd:
        raise measure.MeasureError(f"{path}: sync falls to {np.min(sync):.3f} V before {judge_at * 1e9:.2f} ns, "
                                   f"so the request was not captured or has not resolved")
    if np.min(run) >= 0.9 * vdd:
        return True
    if np.max(run) <= 0.1 * vdd:
        return False
    raise measure.MeasureError(f"{path}: run spans {np.min(run):.3f} to {np.max(run):.3f} V before "
                               f"{judge_at * 1e9:.2f} ns, neither taken nor missed")


def bisect(taken_at, early, late, resolution=RESOLUTION):
    """Last taken and first missed request time, at most resolution apart.

    taken_at(offset) runs one request and returns True where the runt took it.
    """
    if late <= early or resolution <= 0:
        raise BenchError(f"bad bracket {early:g} to {late:g} s at a resolution of {resolution:g} s")
    if not taken_at(early):
        raise BenchError(f"a request {early * 1e9:.3f} ns after the clock edge already misses the runt; "
                         f"the bracket does not hold the cutoff")
    if taken_at(late):
        raise BenchError(f"a request {late * 1e9:.3f} ns after the clock edge is still taken by the runt; "
                         f"the bracket does not hold the cutoff")

    # Halve the bracket a fixed number of times
    steps = max(0, math.ceil(math.log2((late - early) / resolution)))
    for _ in range(steps):
        middle = (early + late) / 2
        if taken_at(middle):
            early = middle
        else:
            late = middle
    return early, late


def runt_taken(context, code, offset):
    """One short run with a request offset seconds after the source edge, stopped once run is judged.

    The run keeps top_deck's own time step. A 50 ps step cap moved the flag and gate
    edges by 10 to 30 ps and the cutoff by 40 ps at tt.
    """
    edge = source_edge(RUNT_EDGE)
    rise = edge + offset
    judge_at = edge + event.PERIOD + JUDGE_AFTER
    name = f"runt_{round(offset * 1e15):07d}fs"
    deck = event.top_deck(context, code, [(rise, rise + 1e-9, 0)], judge_at, CUTOFF_PROBES, f"{name}.txt")
    start = cpu_seconds()
    context.simulate(name, deck)
    result = taken(context.folder / f"{name}.txt", context.vdd, judge_at)
    say(f"{context.corner}: request {offset * 1e9:.4f} ns after the edge {'taken by' if result else 'misses'} "
        f"the runt ({cpu_seconds() - start:.1f} s CPU)")
    return result


def runt_bracket(context, code):
    """Last taken and first missed request time (s after the source edge) at the run's corner."""
    start = cpu_seconds()
    early, late = bisect(lambda offset: runt_taken(context, code, offset), EARLIEST, LATEST)
    say(f"{context.corner}: runt cutoff between {early * 1e9:.4f} and {late * 1e9:.4f} ns after the clock edge "
        f"({cpu_seconds() - start:.1f} s CPU for the search)")
    return early, late


def runt_cutoff(context, code):
    """Earliest request time found to miss the opening runt, in seconds after the source clock edge."""
    return runt_bracket(context, code)[1]


def request_phase(cutoff):
    """Request time after the source clock edge that is just past the runt cutoff."""
    return cutoff + PAST_CUTOFF


def timing(context, offset, code):
    """Request to fire and request to first lobe peak for a request offset seconds after the source edge."""
    rise = source_edge(SWEEP_EDGE) + offset
    name = f"phase_{label(offset)}"
    deck = event.top_deck(context, code, [(rise, rise + 1e-9, 0)], rise + AFTER, PROBES, f"{name}.txt")
    context.simulate(name, deck)
    table = measure.read_table(context.folder / f"{name}.txt")
    vdd = context.vdd
    time = measure.column(table, "time")
    req_at = measure.crossing(time, measure.column(table, PROBES["req"]), vdd / 2, True, rise - 0.5e-9)
    clk = measure.column(table, PROBES["clk"])
    edges = [edge for edge in measure.crossings(time, clk, vdd / 2, True) if edge <= req_at]
    if not edges:
        raise BenchError(f"{name}: no clock edge before the request")
    fire_at = measure.crossing(time, measure.column(table, PROBES["fire"]), vdd / 2, True, req_at)
    diff = measure.column(table, "v(loadp)") - measure.column(table, "v(loadn)")
    part_time, part = measure.window(time, diff, fire_at, min(fire_at + 5e-9, time[-1]))
    peak_at = measure.first_lobe_peak(part_time, part)
    return {
        "after_clk": req_at - edges[-1],
        "fire": fire_at - req_at,
        "wake": peak_at - req_at,
        "pp_mv": 1e3 * measure.peak_to_peak(part),
        "sign": measure.polarity(part_time, part),
    }


def run(context):
    results, code = pulse.choose(context, "search")
    say(f"{context.corner}: trim code {code} chosen")

    # Find the cutoff on short runs
    start = cpu_seconds()
    before, cutoff = runt_bracket(context, code)
    search_cpu = cpu_seconds() - start
    after = request_phase(cutoff)

    # Sweep the period, with one request either side of the cutoff
    found = {}
    for offset in sorted(set(COARSE) | {before, after}):
        one = found[offset] = timing(context, offset, code)
        say(f"{context.corner}: request {offset * 1e9:+.4f} ns after the source edge ({1e9 * one['after_clk']:.3f} ns "
            f"after clk): fire after {1e9 * one['fire']:.2f} ns, first lobe peak after {1e9 * one['wake']:.2f} ns, "
            f"{one['pp_mv']:.0f} mVpp, sign {one['sign']:+d}")
        figure(f"wake_ns_{label(offset)}", 1e9 * one["wake"])

    slowest = max(found, key=lambda offset: found[offset]["wake"])
    figure("trim_code", code)
    figure("cutoff_ns", 1e9 * cutoff, 5)
    figure("cutoff_search_cpu_s", search_cpu)
    figure("event_phase_ns", 1e9 * after, 5)
    figure("wake_before_cutoff_ns", 1e9 * found[before]["wake"])
    figure("wake_after_cutoff_ns", 1e9 * found[after]["wake"])
    figure("slowest_phase_ns", 1e9 * slowest, 5)
    figure("slowest_wake_ns", 1e9 * found[slowest]["wake"])
    figure("fastest_wake_ns", 1e9 * min(one["wake"] for one in found.values()))
    figure("wrong_sign_pulses", sum(one["sign"] != 1 for one in found.values()))
