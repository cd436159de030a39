"""Requests just after busy falls"""

from . import event, measure, pulse
from .bench import figure, say

# Second request after busy falls (ns), with the other polarity
OFFSETS_NS = [-0.1, 0.0, 0.05, 0.1, 0.2, 0.3, 0.6, 1.0, 2.0]
AFTER = 26e-9
PROBES = {"busy": "v(busy)", "req": "v(req)", "fire": "v(xtop.fire)"}


def label(offset_ns):
    return ("m" if offset_ns < 0 else "p") + f"{abs(round(offset_ns * 1000)):04d}"


def run(context):
    results, code = pulse.choose(context, "search")
    vdd = context.vdd
    first = event.REQUESTS[0]

    # Find where busy falls after one positive request
    context.simulate("single", event.top_deck(context, code, [first], first[0] + 40e-9, PROBES, "single.txt"))
    table = measure.read_table(context.folder / "single.txt")
    fall = measure.crossing(measure.column(table, "time"), measure.column(table, PROBES["busy"]), vdd / 2, False, first[0])
    say(f"{context.corner}: busy falls {1e9 * (fall - first[0]):.3f} ns after the first request")

    # Request a negative pulse at each offset from that fall
    wrong, lost, wakes = 0, 0, []
    for offset_ns in OFFSETS_NS:
        rise = fall + offset_ns * 1e-9
        name = f"rerequest_{label(offset_ns)}"
        context.simulate(name, event.top_deck(context, code, [first, (rise, rise + 1e-9, 1)], rise + AFTER, PROBES,
                                              f"{name}.txt"))
        table = measure.read_table(context.folder / f"{name}.txt")
        time = measure.column(table, "time")
        req_at = measure.crossing(time, measure.column(table, PROBES["req"]), vdd / 2, True, rise - 0.5e-9)
        fires = [edge for edge in measure.crossings(time, measure.column(table, PROBES["fire"]), vdd / 2, True)
                 if edge > req_at]
        if not fires:
            say(f"request {offset_ns:+.2f} ns after busy fell: no fire, request lost")
            lost += 1
            continue
        diff = measure.column(table, "v(loadp)") - measure.column(table, "v(loadn)")
        part_time, part = measure.window(time, diff, fires[0], min(fires[0] + 5e-9, time[-1]))
        sign = measure.polarity(part_time, part)
        wake = measure.first_lobe_peak(part_time, part) - req_at
        say(f"request {offset_ns:+.2f} ns after busy fell: fire after {1e9 * (fires[0] - req_at):.2f} ns, first lobe "
            f"peak after {1e9 * wake:.2f} ns, {1e3 * measure.peak_to_peak(part):.0f} mVpp, sign {sign:+d}")
        wrong += int(sign != -1)
        wakes.append(wake)
        figure(f"wake_ns_{label(offset_ns)}", 1e9 * wake)
    figure("trim_code", code)
    figure("wrong_sign_pulses", wrong)
    figure("lost_requests", lost)
    if wakes:
        figure("slowest_wake_ns", 1e9 * max(wakes))
