"""Supply current of each block while asleep"""

from . import measure, pulse
from .bench import figure, say

PERIOD = 4e-9
FIRST_EDGE = 2e-9
SETTLE = 40e-9
STOP = 140e-9

# Blocks of pg_core and the sequencer, each on its own supply
BLOCKS = ["bias", "delay", "edge", "output", "sequencer"]


def deck(context):
    vdd = context.vdd
    bench_cells = context.kit_cells([pulse.BUFFER])
    supplies = "\n".join(f"Vsupply_{block} vdd_{block} 0 {{vdd}}" for block in BLOCKS)
    saved = " ".join(f"i(vsupply_{block})" for block in BLOCKS)
    return f"""* squelchtap asleep currents
{context.includes(bench_cells, "benches/pad_load.spice", "spice/pg_delay.spice")}

* Supplies and bench bias
{supplies}
Vbench vbench 0 {{vdd}}
Ibias 0 ibias {{ibias}}
Cpin ibias 0 0.25p

* Sequencer idle with the clock running
{pulse.driver("clk", "clk", pulse.clock(vdd, FIRST_EDGE, PERIOD))}
{pulse.driver("rst", "rst_n", pulse.pwl([(0, 0), (6e-9, 1)], vdd))}
{pulse.driver("req", "req", "0")}
{pulse.driver("pol", "pol", "0")}
Xsequencer vdd_sequencer 0 clk rst_n req pol bias_en arm fire pol_q busy sequencer
Cbusy busy 0 5f

* Core blocks wired as in pg_core, each on its own supply
Vtrim trim_src 0 {{vdd}}
Rtrim0 trim_src trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 trim_src trim2 1k
Xbias vdd_bias 0 ibias bias_en trim0 trim1 trim2 vbn vcn pg_bias
Xdelay vdd_delay 0 bias_en fire vbn vcn t1 t2 t3 pg_delay
Xedge vdd_edge 0 t1 t2 t3 arm pol_q tap_a tap_b tap_c tap_d pg_edge
Xout vdd_output 0 bias_en tap_a tap_b tap_c tap_d outp outn pg_output
Xpadp outp loadp pad_load
Xpadn outn loadn pad_load

.control
{pulse.transient(saved, "20p", STOP, "asleep.txt")}
.endc
.end
"""


def run(context):
    context.simulate("asleep", deck(context))
    table = measure.read_table(context.folder / "asleep.txt")
    time = measure.column(table, "time")
    total = 0.0
    for block in BLOCKS:
        average = measure.mean_current(time, -measure.column(table, f"i(vsupply_{block})"), SETTLE, STOP)
        say(f"{context.corner}: {block} draws {1e9 * average:.2f} nA asleep")
        figure(f"asleep_{block}_na", 1e9 * average)
        total += average
    figure("asleep_total_na", 1e9 * total)
