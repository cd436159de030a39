"""Supply current of each block while asleep"""

from . import event, measure, pulse
from .bench import figure, say

SETTLE = 40e-9
STOP = 140e-9

# Trim pins at a mixed code, so both levels leak
CODE = 5


def deck(context):
    vdd = context.vdd
    saved = " ".join(pulse.supply_vectors(event.BLOCKS))
    supplies = " ".join(f"vdd_{block}" for block in event.BLOCKS)
    files = ["spice/pg_delay.spice", "spice/pg_core.spice", "spice/squelchtap.spice"]
    return f"""{pulse.preamble(context, "squelchtap asleep currents", event.BLOCKS, CODE, files)}
* Sequencer idle with the clock running
{pulse.driver("clk", "clk", pulse.clock(vdd, event.FIRST_EDGE, event.PERIOD))}
{pulse.driver("rst", "rst_n", pulse.pwl([(0, 0), (event.RESET_OFF, 1)], vdd))}
{pulse.driver("req", "req", "0")}
{pulse.driver("pol", "pol", "0")}

Xtop {supplies} 0 clk rst_n req pol trim0 trim1 trim2 ibias outp outn busy squelchtap_blocks
Cbusy busy 0 5f
Xpadp outp loadp pad_load
Xpadn outn loadn pad_load

.control
{pulse.transient(saved, STOP, "asleep.txt", 20e-12)}
.endc
.end
"""


def run(context):
    context.simulate("asleep", deck(context))
    table = measure.read_table(context.folder / "asleep.txt")
    time = measure.column(table, "time")
    for block in event.BLOCKS:
        average = measure.mean_current(time, -measure.column(table, f"i(vsense_{block})"), SETTLE, STOP)
        say(f"{context.corner}: {block} draws {1e9 * average:.2f} nA asleep")
        figure(f"asleep_{block}_na", 1e9 * average)
    total = measure.mean_current(time, -measure.column(table, "i(vsupply)"), SETTLE, STOP)
    figure("asleep_total_na", 1e9 * total)
