"""Model bench: the real-number pulse model against the transistors"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from squelchtap import bench, measure, model, pulse
from squelchtap.bench import BenchError, figure, say


def run(context):
    results, chosen = pulse.choose(context, "search")
    say(f"{context.corner}: trim code {chosen} chosen")
    parameters = model.characterise(context, chosen)
    table = model.read_model_table(model.run_model(context.folder, parameters, model.stimulus()))
    pulses = model.model_pulses(table)

    # Hold the model to the core's pulses at the chosen code
    core = list(results[chosen])
    for name, mine, theirs in zip(("positive", "negative"), pulses, core):
        say(f"{context.corner}: {name} pulse, model {mine['pp_mv']:.1f} mVpp at {mine['psd_ghz']:.2f} GHz, "
            f"core {theirs['pp_mv']:.1f} mVpp at {theirs['psd_ghz']:.2f} GHz")
    if [side["sign"] for side in pulses] != [1, -1]:
        raise BenchError(f"the model's pulses have signs {[side['sign'] for side in pulses]}, not +1 and -1")
    error, model_pp, core_pp = model.agreement(pulses, core)

    figure("pp_error_pct", error)
    figure("model_psd_peak_ghz", measure.worst((side["psd_ghz"] for side in pulses), key=measure.band_distance))
    figure("model_pp_mv", model_pp)
    figure("core_pp_mv", core_pp)
    figure("trim_code", chosen)
    figure("model_spacing1_ps", parameters["SPACING1_PS"])
    figure("model_spacing2_ps", parameters["SPACING2_PS"])


if __name__ == "__main__":
    bench.main(run)
