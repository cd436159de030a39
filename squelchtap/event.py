"""Whole-circuit event bench"""

import numpy as np

from . import measure, pulse
from .bench import BenchError, figure, say

PERIOD = 4e-9
FIRST_EDGE = 2e-9
# Request 0.8 ns after a rising clock edge at the source, where the phase sweep at
# ss_cold finds the opening runt of the clock gate too short for the synchronizer,
# so the first capture is missed and the wake is slowest
PHASE = 0.8e-9
RESET_OFF = 6e-9

# Requests: (rise, fall, pol); the second one comes while busy with the other polarity
REQUESTS = [
    (FIRST_EDGE + 5 * PERIOD + PHASE, FIRST_EDGE + 5 * PERIOD + PHASE + 1e-9, 0),
    (FIRST_EDGE + 5 * PERIOD + PHASE + 3e-9, FIRST_EDGE + 5 * PERIOD + PHASE + 4e-9, 1),
    (FIRST_EDGE + 17 * PERIOD + PHASE, FIRST_EDGE + 17 * PERIOD + PHASE + 2e-9, 1),
]
EXPECTED = {0: 1, 2: -1}
ASLEEP = 100e-9
STOP = 216e-9
PULSE_PERIOD = 10e-6

# Sequencer and core probes
PROBES = {
    "busy": "v(busy)", "req": "v(req)", "gclk": "v(xtop.xseq.gated_clock)",
    "legp": "v(xtop.xcore.xout.legp)", "legn": "v(xtop.xcore.xout.legn)",
    "t1": "v(xtop.xcore.t1)", "t2": "v(xtop.xcore.t2)", "t3": "v(xtop.xcore.t3)",
}


def top_deck(context, code, requests=REQUESTS, stop=STOP, probes=PROBES, table="event.txt"):
    """The whole circuit at a trim code, with requests given as (rise, fall, pol)."""
    vdd = context.vdd
    bench_cells = context.kit_cells([pulse.BUFFER])
    request = [(0, 0)]
    polarity = [(0, 0)]
    for rise, fall, level in requests:
        request += [(rise, 1), (fall, 0)]
        if level != polarity[-1][1]:
            polarity.append((rise - 1e-9, level))
    bits = [(code >> bit) & 1 for bit in range(3)]
    trims = "\n".join(f"Vtrim{bit} trim{bit}_src 0 {level * vdd:g}\nRtrim{bit} trim{bit}_src trim{bit} 1k"
                      for bit, level in enumerate(bits))
    saved = "v(loadp) v(loadn) i(vsupply) " + " ".join(probes.values())
    return f"""* squelchtap event bench
{context.includes(bench_cells, "benches/pad_load.spice", "spice/pg_delay.spice", "spice/pg_core.spice", "spice/squelchtap.spice")}

* Supplies and bench bias
Vsupply vdd 0 {{vdd}}
Vbench vbench 0 {{vdd}}
Ibias 0 ibias {{ibias}}
Cpin ibias 0 0.25p

* Static trim through bench resistance
{trims}

* Clock, reset and requests through kit buffers
{pulse.driver("clk", "clk", pulse.clock(vdd, FIRST_EDGE, PERIOD))}
{pulse.driver("rst", "rst_n", pulse.pwl([(0, 0), (RESET_OFF, 1)], vdd))}
{pulse.driver("req", "req", pulse.pwl(request, vdd))}
{pulse.driver("pol", "pol", pulse.pwl(polarity, vdd))}

Xtop vdd 0 clk rst_n req pol trim0 trim1 trim2 ibias outp outn busy squelchtap
Cbusy busy 0 5f
Xpadp outp loadp pad_load
Xpadn outn loadn pad_load

.control
{pulse.transient(saved, "10p", stop, table)}
.endc
.end
"""


def run(context):
    results, code = pulse.search(context, "search", with_gates=False)
    say(f"{context.corner}: trim code {code} chosen")
    context.simulate("event", top_deck(context, code))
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
        req_at = measure.crossing(time, req, vdd / 2, True, REQUESTS[number][0] - 0.5e-9)
        end = falls[index] + 10e-9
        inside = [p for p in pulses if req_at <= p[0] <= end]
        charges.append((measure.charge(time, supply, req_at - 0.2e-9, end), end - req_at + 0.2e-9))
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
        say(f"event {index + 1}: {pp:.0f} mVpp, sign {sign_seen:+d}, PSD peak {psd:.2f} GHz, "
            f"legs settled {settled}, clock stopped {stopped}")
        if valid and settled and stopped:
            good += 1
        if index == 0 and valid:
            wakes.append(measure.first_lobe_peak(part_time, part) - req_at)

    # Requests during busy that started nothing
    busy_request = REQUESTS[1][0]
    ignored = int(len(rises) == 2 and rises[0] < busy_request < falls[0] and len(pulses) == len(EXPECTED)
                  and good >= 1)

    # Idle current with the clock running
    idle_current = measure.mean_current(time, supply, STOP - ASLEEP, STOP)
    event_charge, event_seconds = measure.worst(charges, key=lambda pair: pair[0])
    average = measure.average_current(event_charge, event_seconds, idle_current, PULSE_PERIOD)

    figure("good_events", good)
    figure("ignored_requests", ignored)
    if spurs:
        figure("spur_pct", measure.worst(spurs))
    if wakes:
        figure("wake_ns", 1e9 * wakes[0])

    # First event after the long-sleep operating point against the second, soon after
    if len(peaks) == 2:
        figure("psd_first_ghz", peaks[0])
        figure("psd_second_ghz", peaks[1])
        figure("psd_shift_pct", 100 * (peaks[1] - peaks[0]) / peaks[0])
        figure("lobe_first_ps", 1e12 * lobes[0])
        figure("lobe_second_ps", 1e12 * lobes[1])
        figure("lobe_shift_pct", 100 * (lobes[1] - lobes[0]) / lobes[0])
    figure("event_charge_pc", 1e12 * event_charge)
    figure("avg_current_ua", 1e6 * average)
    figure("standby_ua", 1e6 * idle_current)
