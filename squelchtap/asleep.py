"""Supply current of each block while asleep"""

from . import measure, pulse
from .bench import figure, say

PERIOD = 4e-9
SETTLE = 40e-9
STOP = 140e-9

# Blocks of pg_core and the sequencer, each on its own supply
BLOCKS = ["bias", "delay", "edge", "output", "sequencer"]


def deck(context):
    vdd = context.vdd
    bench_cells = context.kit_cells([pulse.BUFFER])
    # A high time of exactly half a period minus the edge puts two breakpoints a rounding
    # error apart, which ends the run with a time step too small; keep them 40 ps apart
    clock = f"PULSE(0 {vdd:g} 2n 60p 60p {PERIOD / 2 - 100e-12:.4g} {PERIOD:.4g})"
    supplies = "\n".join(f"Vsupply_{block} vdd_{block} 0 {{vdd}}" for block in BLOCKS)
    saved = " ".join(f"i(vsupply_{block})" for block in BLOCKS)
    return f"""* squelchtap asleep currents
{context.includes(bench_cells, "benches/pad_load.spice", "spice/pg_delay.spice", "spice/pg_output.spice")}

* Supplies and bench bias
{supplies}
Vbench vbench 0 {{vdd}}
Ibias 0 ibias {{ibias}}
Cpin ibias 0 0.25p

* Sequencer idle with the clock running
{pulse.driver("clk", "clk", clock)}
{pulse.driver("rst", "rst_n", pulse.pwl([(0, 0), (6e-9, 1)], vdd))}
Vreq req_src 0 0
Xdrv_req req_src 0 0 vbench vbench req {pulse.BUFFER}
Vpol pol_src 0 0
Xdrv_pol pol_src 0 0 vbench vbench pol {pulse.BUFFER}
Xsequencer vdd_sequencer 0 clk rst_n req pol bias_en arm fire pol_q busy sequencer
Cbusy busy 0 5f

* Core blocks wired as in pg_core, each on its own supply
Vtrim trim_src 0 {{vdd}}
Rtrim0 trim_src trim0 1k
Rtrim1 0 trim1 1k
Rtrim2 trim_src trim2 1k
Xbias vdd_bias 0 ibias bias_en trim0 trim1 trim2 vbn vcn pg_bias
Xdelay vdd_delay 0 fire vbn vcn t1 t2 t3 pg_delay
Xedge vdd_edge 0 t1 t2 t3 arm pol_q tap_a tap_b tap_c tap_d pg_edge
Xout vdd_output 0 bias_en tap_a tap_b tap_c tap_d outp outn pg_output
Xpadp outp loadp pad_load
Xpadn outn loadn pad_load

.control
set wr_singlescale
set wr_vecnames
save {saved}
tran 20p {STOP:.4g}
wrdata asleep.txt {saved}
.endc
.end
"""


def run(context):
    context.simulate("asleep", deck(context))
    table = measure.read_table(context.folder / "asleep.txt")
    time = measure.column(table, "time")
    total = 0.0
    for block in BLOCKS:
        current = -measure.column(table, f"i(vsupply_{block})")
        part_time, part = measure.window(time, current, SETTLE, STOP)
        average = measure.charge(part_time, part, part_time[0], part_time[-1]) / (part_time[-1] - part_time[0])
        say(f"{context.corner}: {block} draws {1e9 * average:.2f} nA asleep")
        figure(f"asleep_{block}_na", 1e9 * average)
        total += average
    figure("asleep_total_na", 1e9 * total)
