"""Whole-circuit event bench"""

import numpy as np

from . import measure, pulse
from .bench import BenchError, figure, say

PERIOD = 4e-9
FIRST_EDGE = 2e-9
# Request phase after a rising clock edge at the source, for runs that do not
# look for the runt cutoff (the demo); the event bench requests just past the
# cutoff at its own corner
PHASE = 0.8e-9
RESET_OFF = 6e-9
ASLEEP = 100e-9
STOP = 216e-9
PULSE_PERIOD = 10e-6


def requests_at(phase):
    """Requests (rise, fall, pol): the first at the phase, one while busy with the other polarity, one after sleep."""
    first = FIRST_EDGE + 5 * PERIOD + phase
    third = FIRST_EDGE + 17 * PERIOD + phase
    return [(first, first + 1e-9, 0), (first + 3e-9, first + 4e-9, 1), (third, third + 2e-9, 1)]


REQUESTS = requests_at(PHASE)
EXPECTED = {0: 1, 2: -1}

# Blocks on their own supplies, in the port order of squelchtap_blocks
BLOCKS = ("seq",) + pulse.CORE_BLOCKS

# Sequencer and core probes
PROBES = {
    "busy": "v(busy)", "req": "v(req)", "gclk": "v(xtop.xseq.gated_clock)",
    "legp": "v(xtop.xcore.xout.legp)", "legn": "v(xtop.xcore.xout.legn)",
    "t1": "v(xtop.xcore.t1)", "t2": "v(xtop.xcore.t2)", "t3": "v(xtop.xcore.t3)",
}


def top_deck(context, code, requests=REQUESTS, stop=STOP, probes=PROBES, table="event.txt"):
    """The whole circuit at a trim code, with requests given as (rise, fall, pol)."""
    vdd = context.vdd
    request = [(0, 0)]
    polarity = [(0, 0)]
    for rise, fall, level in requests:
        request += [(rise, 1), (fall, 0)]
        if level != polarity[-1][1]:
            polarity.append((rise - 1e-9, level))
    saved = " ".join(["v(loadp)", "v(loadn)"] + pulse.supply_vectors(BLOCKS) + list(probes.values()))
    supplies = " ".join(f"vdd_{block}" for block in BLOCKS)
    files = ["spice/pg_delay.spice", "spice/pg_core.spice", "spice/squelchtap.spice"]
    return f"""{pulse.preamble(context, "squelchtap event bench", BLOCKS, code, files)}
* Clock, reset and requests through kit buffers
{pulse.driver("clk", "clk", pulse.clock(vdd, FIRST_EDGE, PERIOD))}
{pulse.driver("rst", "rst_n", pulse.pwl([(0, 0), (RESET_OFF, 1)], vdd))}
{pulse.driver("req", "req", pulse.pwl(request, vdd))}
{pulse.driver("pol", "pol", pulse.pwl(polarity, vdd))}

Xtop {supplies} 0 clk rst_n req pol trim0 trim1 trim2 ibias outp outn busy squelchtap_blocks
Cbusy busy 0 5f
Xpadp outp loadp pad_load
Xpadn outn loadn pad_load

.control
{pulse.transient(saved, stop, table, 10e-12)}
.endc
.end
"""


def slow_phase(context, code):
    """Request phase just past the runt cutoff at this corner, and its offset from the cutoff (s)."""
    from . import phase

    cutoff = phase.runt_cutoff(context, code)
    request = phase.request_phase(cutoff)
    say(f"{context.corner}: runt cutoff {1e9 * cutoff:.3f} ns after the clock edge, first request at "
        f"{1e9 * request:.3f} ns")
    return request, request - cutoff


def block_charges(time, table, start, stop):
    """Charge of the single supply and of each block over a window (C)."""
    found = {"all": measure.charge(time, -measure.column(table, "i(vsupply)"), start, stop)}
    for block in BLOCKS:
        found[block] = measure.charge(time, -measure.column(table, f"i(vsense_{block})"), start, stop)
    return found


def run(context):
    results, code = pulse.choose(context, "search", with_gates=False)
    searched = results[code][0]["psd_ghz"]
    request, offset = slow_phase(context, code)
    requests = requests_at(request)
    context.simulate("event", top_deck(context, code, requests))
    table = measure.read_table(context.folder / "event.txt")
    vdd = context.vdd
    time = measure.column(table, "time")
    diff = measure.column(table, "v(loadp)") - measure.column(table, "v(loadn)")
    supply = -measure.column(table, "i(vsupply)")
    busy = measure.column(table, PROBES["busy"])
    req = measure.column(table, PROBES["req"])

    # Find accepted events and pulses
    rises = measure.crossings(time, busy, vdd / 2, True)
    falls = measure.crossings(time, busy, vdd / 2, False)
    if len(rises) != len(EXPECTED) or len(falls) != len(EXPECTED):
        raise BenchError(f"busy rose {len(rises)} and fell {len(falls)} times, not once for each of {len(EXPECTED)} accepted requests")
    peak_all = float(np.max(np.abs(diff)))
    pulses = measure.clusters(time, diff, 0.3 * peak_all)
    say(f"busy windows: {[(round(r * 1e9, 2), round(f * 1e9, 2)) for r, f in zip(rises, falls)]} ns; "
        f"pulses at {[round(p[0] * 1e9, 2) for p in pulses]} ns")

    taps = [measure.column(table, PROBES[key]) for key in ("t1", "t2", "t3")]
    good, spurs, charges, wakes, peaks, lobes = 0, [], [], [], [], []
    for index, (number, sign) in enumerate(EXPECTED.items()):
        req_at = measure.crossing(time, req, vdd / 2, True, requests[number][0] - 0.5e-9)
        end = falls[index] + 10e-9
        inside = [p for p in pulses if req_at <= p[0] <= end]
        charges.append((block_charges(time, table, req_at - 0.2e-9, end), end - req_at + 0.2e-9))
        if len(inside) != 1:
            say(f"event {index + 1}: {len(inside)} pulses, not one")
            continue
        start, stop = inside[0]
        part_time, part = measure.window(time, diff, start - 0.5e-9, stop + 1.5e-9)
        pp = 1e3 * measure.peak_to_peak(part)
        peak = float(np.max(np.abs(part)))
        psd = measure.psd_peak(part_time, part)[0]
        peaks.append(psd)
        lobes.append(np.mean(pulse.spacing(time, *taps, vdd, req_at)))
        sign_seen = measure.polarity(part_time, part)
        windows = [(req_at, start - 1e-9), (stop + 2e-9, end)]
        spurs.append(measure.spurious_share(time, diff, peak, windows))
        settled = all(abs(measure.window(time, measure.column(table, PROBES[leg]), end - 1e-9, end)[1]).max() < 0.05
                      for leg in ("legp", "legn"))
        gclk = measure.window(time, measure.column(table, PROBES["gclk"]), falls[index] + 5e-9, end)[1]
        stopped = measure.peak_to_peak(gclk) < vdd / 2
        valid = sign_seen == sign and pp >= 200 and measure.BAND_LOW_GHZ <= psd <= measure.BAND_HIGH_GHZ
        say(f"event {index + 1}: {pp:.0f} mVpp, sign {sign_seen:+d}, PSD peak {psd:.3f} GHz, "
            f"legs settled {settled}, clock stopped {stopped}")
        if valid and settled and stopped:
            good += 1
        if index == 0 and valid:
            wakes.append(measure.first_lobe_peak(part_time, part) - req_at)

    # Requests during busy that started nothing
    busy_request = requests[1][0]
    ignored = int(len(rises) == 2 and rises[0] < busy_request < falls[0] and len(pulses) == len(EXPECTED)
                  and good >= 1)

    # Idle current with the clock running
    idle_current = measure.mean_current(time, supply, STOP - ASLEEP, STOP)
    event_charges, event_seconds = measure.worst(charges, key=lambda pair: pair[0]["all"])
    average = measure.average_current(event_charges["all"], event_seconds, idle_current, PULSE_PERIOD)

    figure("trim_code", code)
    figure("good_events", good)
    figure("ignored_requests", ignored)
    if spurs:
        figure("spur_pct", measure.worst(spurs))
    figure("request_phase_ns", 1e9 * request)
    figure("request_after_cutoff_ps", 1e12 * offset)
    if wakes:
        figure("wake_ns", 1e9 * wakes[0])

    # First event after the long-sleep operating point against the search, and against the second event
    figure("psd_search_ghz", searched)
    if peaks:
        figure("psd_first_ghz", peaks[0])
        figure("psd_search_shift_pct", 100 * (peaks[0] - searched) / searched)
    if len(peaks) == 2:
        figure("psd_second_ghz", peaks[1])
        figure("psd_shift_pct", 100 * (peaks[1] - peaks[0]) / peaks[0])
        figure("lobe_first_ps", 1e12 * lobes[0])
        figure("lobe_second_ps", 1e12 * lobes[1])
        figure("lobe_shift_pct", 100 * (lobes[1] - lobes[0]) / lobes[0])

    # Charge of the larger event, by block and from the single supply
    for block in BLOCKS:
        figure(f"charge_{block}_pc", 1e12 * event_charges[block])
    figure("charge_blocks_pc", 1e12 * sum(event_charges[block] for block in BLOCKS))
    figure("event_charge_pc", 1e12 * event_charges["all"])
    figure("avg_current_ua", 1e6 * average)
    figure("standby_ua", 1e6 * idle_current)
