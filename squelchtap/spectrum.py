"""Average and peak spectrum of a pulse train against the FCC indoor UWB mask"""

import numpy as np

from .measure import MeasureError

# Average EIRP limits in a 1 MHz resolution bandwidth above 960 MHz (dBm),
# 47 CFR 15.517(c)
MASK = [
    (0.96e9, 1.61e9, -75.3),
    (1.61e9, 1.99e9, -53.3),
    (1.99e9, 3.1e9, -51.3),
    (3.1e9, 10.6e9, -41.3),
    (10.6e9, 20e9, -51.3),
]
# Average EIRP limits of 15.517(d) in the GPS bands, in a resolution bandwidth
# of 1 kHz (dBm)
GPS_BANDS = [(1.164e9, 1.240e9, -85.3), (1.559e9, 1.610e9, -85.3)]
GPS_BANDWIDTH = 1e3
PEAK_LIMIT_DBM = 0.0
PEAK_BANDWIDTH = 50e6
AVERAGE_BANDWIDTH = 1e6
LOAD_OHM = 100.0


def mask_limit(freq):
    """Average limit in dBm per MHz at each frequency, nan below 960 MHz."""
    limit = np.full(np.shape(freq), np.nan)
    for low, high, level in MASK:
        limit[(freq >= low) & (freq < high)] = level
    return limit


def sequence_excess(polarities, rate, step=25.0):
    """Largest power of the polarity sequence in a 1 kHz bin, against its mean.

    With P the pulse spectrum, the train's spectrum is P(f) times the sum of
    s_k exp(-j 2 pi f k T), which repeats every pulse rate. A random sequence
    has a mean of N in |sum|^2, so the mean spectrum is that of average_psd;
    a finite record leaves ripple, and a 1 kHz filter can sit on a peak of it.
    """
    signs = np.where(np.asarray(polarities) == 0, 1.0, -1.0)
    freq = np.arange(0.0, rate, step)
    phase = np.exp(-2j * np.pi * np.outer(freq, np.arange(len(signs))) / rate)
    power = np.abs(phase @ signs) ** 2 / len(signs)
    width = int(round(GPS_BANDWIDTH / step))
    wrapped = np.concatenate([power, power[:width]])
    binned = np.convolve(wrapped, np.ones(width) / width, mode="valid")[:len(power)]
    return float(np.max(binned))


def gps_margin(freq, psd_dbm, excess=1.0):
    """Least margin (dB) to the GPS-band limits, with the 1 MHz average scaled to 1 kHz."""
    margin = np.inf
    for low, high, level in GPS_BANDS:
        inside = (freq >= low) & (freq <= high)
        if not inside.any():
            raise MeasureError("the spectrum grid misses a GPS band")
        worst = np.max(psd_dbm[inside]) + 10 * np.log10(GPS_BANDWIDTH / AVERAGE_BANDWIDTH * excess)
        margin = min(margin, level - worst)
    return float(margin)


def pulse_transforms(pulses, step):
    """Fourier transforms (V s) of equally sampled pulse records on a 1 MHz grid."""
    points = int(round(1.0 / (AVERAGE_BANDWIDTH * step)))
    if any(len(pulse) > points for pulse in pulses):
        raise MeasureError("a pulse record is longer than one microsecond")
    transforms = np.array([np.fft.rfft(pulse, n=points) * step for pulse in pulses])
    return np.fft.rfftfreq(points, step), transforms


def average_psd(pulses, step, rate):
    """Average power in each 1 MHz bin (dBm) of a train at the given pulse rate into the load.

    The measuring filter rings for about a microsecond, much less than the pulse period,
    so each pulse is seen alone and the average is the mean pulse energy density times the rate.
    """
    if len(pulses) < 2:
        raise MeasureError("the record holds fewer than two pulses")
    freq, transforms = pulse_transforms(pulses, step)
    density = 2.0 * np.mean(np.abs(transforms) ** 2, axis=0) / LOAD_OHM
    power = density * rate * AVERAGE_BANDWIDTH
    return freq, 10 * np.log10(np.maximum(power, 1e-30) / 1e-3)


def peak_power(pulse, step, centre):
    """Peak envelope power (dBm) of one pulse through an ideal 50 MHz filter at centre."""
    points = max(len(pulse), int(round(20.0 / (PEAK_BANDWIDTH * step))))
    transform = np.fft.fft(pulse, n=points)
    freq = np.fft.fftfreq(points, step)
    keep = np.abs(freq - centre) <= PEAK_BANDWIDTH / 2
    envelope = np.fft.ifft(np.where(keep, 2.0 * transform, 0.0))
    power = np.max(np.abs(envelope)) ** 2 / (2.0 * LOAD_OHM)
    return 10 * np.log10(power / 1e-3)


def margins(freq, psd_dbm):
    """Least margin to the average mask (dB) and the frequency where it falls."""
    limit = mask_limit(freq)
    judged = np.isfinite(limit)
    if not judged.any():
        raise MeasureError("the spectrum does not reach the mask's frequencies")
    margin = limit[judged] - psd_dbm[judged]
    worst = int(np.argmin(margin))
    return float(margin[worst]), float(freq[judged][worst])


def band_edges(freq, psd_dbm):
    """Frequency of the highest emission and the edges 10 dB below it (Hz)."""
    usable = freq >= 100e6
    index = np.flatnonzero(usable)[np.argmax(psd_dbm[usable])]
    above = psd_dbm >= psd_dbm[index] - 10.0
    low = index
    while low > 0 and above[low - 1]:
        low -= 1
    high = index
    while high < len(freq) - 1 and above[high + 1]:
        high += 1
    return float(freq[index]), float(freq[low]), float(freq[high])


# Long record through the model

PULSES = 400
SEED = 7
RATE = 100e3
SAMPLE = 1e-12


def read_train(path, pulses):
    """Pulse records of the train testbench, as (polarity, samples) in pulse order."""
    try:
        rows = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable train table ({error})") from None
    if rows.shape[1] != 4 or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: expected four finite columns")
    found = []
    for number in range(pulses):
        part = rows[rows[:, 0] == number]
        if len(part) < 100:
            raise MeasureError(f"{path}: pulse {number} has {len(part)} samples")
        found.append((int(part[0, 1]), part[:, 3]))
    return found


def run(context):
    """Average and peak spectrum of a random-polarity train at the corner's chosen code."""
    from . import model, pulse
    from .bench import figure, say

    results, chosen = pulse.choose(context, "search")
    say(f"{context.corner}: trim code {chosen} chosen")
    parameters = model.characterise(context, chosen)
    table = model.run_model(context.folder, parameters, {"PULSES": PULSES, "SEED": SEED,
                                                          "PERIOD_PS": 1e12 / RATE, "SAMPLE_PS": 1e12 * SAMPLE},
                            name="train", top="train_tb", table_name="train_vdiff.txt")
    train = read_train(table, PULSES)
    records = [samples for _, samples in train]
    positives = sum(1 for polarity, _ in train if polarity == 0)
    say(f"{context.corner}: {PULSES} pulses, {positives} positive, seed {SEED}")

    # Mask margin of the transistor pulses at the chosen code, each polarity
    # alone and both in equal shares
    from . import measure
    transistor = {}
    for side, name in zip(results[chosen], ("positive", "negative")):
        part_time, part = pulse.pulse_window(measure.read_table(side["table"]))
        transistor[name] = measure.uniform(part_time, part - part[0], SAMPLE)[1]
    for name, pulses in (("positive", [transistor["positive"]] * 2), ("negative", [transistor["negative"]] * 2),
                         ("both", list(transistor.values()))):
        core_freq, core_psd = average_psd(pulses, SAMPLE, RATE)
        core_margin, core_where = margins(core_freq, core_psd)
        say(f"{context.corner}: transistor pulses, {name}: least mask margin {core_margin:.1f} dB at "
            f"{core_where / 1e9:.3f} GHz")
        figure(f"core_mask_margin_{name}_db", core_margin)

    freq, psd = average_psd(records, SAMPLE, RATE)
    margin, where = margins(freq, psd)
    peak_freq, low, high = band_edges(freq, psd)
    peak = max(peak_power(samples, SAMPLE, peak_freq) for samples in records)
    keep = freq <= 12e9
    np.savetxt(context.folder / "spectrum_psd.txt", np.column_stack([freq[keep], psd[keep], mask_limit(freq[keep])]),
               header="freq_hz psd_dbm_per_mhz limit_dbm_per_mhz", comments="")

    figure("trim_code", chosen)
    figure("positive_pulses", positives)
    figure("psd_max_dbm_mhz", float(np.max(psd[freq >= 100e6])))
    figure("emission_peak_ghz", peak_freq / 1e9)
    figure("band10_low_ghz", low / 1e9)
    figure("band10_high_ghz", high / 1e9)
    excess = sequence_excess([polarity for polarity, _ in train], RATE)
    figure("mask_margin_db", margin)
    figure("mask_margin_at_ghz", where / 1e9)
    figure("gps_margin_db", gps_margin(freq, psd))
    figure("sequence_excess_db", 10 * np.log10(excess))
    figure("gps_margin_record_db", gps_margin(freq, psd, excess))
    figure("peak_dbm_50mhz", peak)
    figure("peak_margin_db", PEAK_LIMIT_DBM - peak)
