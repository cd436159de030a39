# squelchtap-pulser

squelchtap-pulser is an impulse-radio UWB pulse generator for SKY130. It drives the differential dipole port of an asset-tracking tag with a Gaussian monocycle into 100 ohms, and sleeps between pulses so that only leakage flows. The four taps of a complementary H-bridge switch in a timed order: A, then B with C, then D gives a positive monocycle, and C, then D with A, then B the negative one. A trimmed current-starved delay line sets the lobe width. A synthesized SystemVerilog sequencer wakes the core for each request and puts it back to sleep.

```
 clk, rst_n --->+-----------+ bias_en  +---------+ vbn, vcn +----------+ t1 t2 t3 +---------+ tap_a..d +---------------------+
 req, pol ----->| sequencer +--+------>| pg_bias +--------->| pg_delay +--------->| pg_edge +--------->| pg_output           |--> outp
 busy <---------+ (sky130   |  +-------------------------------------------------------------------->| hvt header, drivers,|
                |  hd cells)| fire ------------------------->| 3 stages |          |         |          | H-bridge, keepers,  |
                |           | arm, pol_q ------------------------------------------------>|         |          | 2 x MIM coupling    |--> outn
                +-----------+          +---------+          +----------+          +---------+          +---------------------+
 ibias (10 uA), trim[2:0] ---------------> pg_bias
```

## Results

Every figure below comes from ngspice on the schematic netlists (xschem leaves with junction areas and estimated wire loads, the synthesized sequencer converted to SPICE). Nothing is drawn or extracted yet. Each row names the run that made it; `signoff sim signoff/squelchtap.toml BENCH --corner CORNER` repeats it.

| Figure | Value | Run |
|---|---|---|
| Differential output, worse polarity | 560 mVpp | pulse, tt, schematic |
| PSD peak at the chosen code, worse polarity | 3.12 GHz | pulse, tt, schematic |
| Bandwidth at -10 dB | 5.5 GHz | pulse, tt, schematic |
| Trim code chosen (codes 0 to 2 give no negative pulse) | 3 | pulse, tt, schematic |
| Lobe widths (tap spacing) | 110 ps and 111 ps | pulse, tt, schematic |
| Polarity mismatch of the peaks | 9.9 % | pulse, tt, schematic |
| Overlap of pull-up and pull-down on a leg | 36 ps (43 ps over all codes) | pulse, tt, schematic |
| PSD peak under mismatch, 10 samples | 2.96 to 3.14 GHz | pulse, tt mismatch, schematic |
| vcn settling after power-down release, codes 0 and 7 | 6.9 ns and 6.8 ns | bias, tt, schematic |
| Starving current settling, codes 0 and 7 | 4.9 ns and 3.1 ns | bias, tt, schematic |
| Valid events, one of each polarity, whole circuit with the sequencer | 2 of 2 | event, tt, schematic |
| Requests during busy correctly ignored | 1 of 1 | event, tt, schematic |
| Wake time from req to the first lobe peak | 12.9 ns | event, tt, schematic |
| Spurious output, share of the main peak | 0.0026 % | event, tt, schematic |
| Average current at 100 k pulses/s | 0.74 uA | event, tt, schematic |
| Standby current | 0.004 uA | event, tt, schematic |
| Standby current | 0.072 uA | event, ff_hot, schematic |
| Average current at 100 k pulses/s | 0.90 uA | event, ff_hot, schematic |
| Valid events (both polarities) | 0 of 2, pulses of 28 mVpp | event, ff_hot, schematic |
| Supply current asleep, all blocks | 1.3 nA | asleep, tt, schematic |
| Supply current asleep: pg_bias, pg_delay, pg_edge, pg_output, sequencer | 0.04, 0.76, 4.9, 3.7 and 13.4 nA (22.8 nA in all) | asleep, ff_hot, schematic |

Only tt and ff_hot were run while designing; the other corners run in CI, and what they miss stands in `signoff/pending`. At ff_hot the whole circuit gives no valid pulse, because the tap windows collapse at the fast corner, and the PSD peak sits at the low edge of the band at tt.

## Using it

```
make demo     # one event at typical, and a plot in build/demo/event.png
make check    # build, unit tests and the whole sign-off
```

`make build` netlists the xschem leaves, synthesizes `rtl/sequencer.sv` with Yosys to sky130_fd_sc_hd and converts the gate netlist to SPICE with `python3 -m squelchtap.netlist`. `make schematics` rewrites the leaf schematics from the device tables in `xschem/leaves.py`, which is where their sizes are edited.

## Sign-off

The project needs the `signoff` tool on PATH (`signoff help`). `make signoff` runs `signoff run signoff/squelchtap.toml`, which simulates every bench at every corner of the locked limits and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason and measured figure.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics and symbols (pg_bias, pg_delay_stage, pg_edge, pg_driver, pg_bridge), written by `xschem/leaves.py` |
| spice/ | hand-written levels: pg_delay, pg_output, pg_core, squelchtap |
| rtl/, flow/ | the sequencer and its Yosys script |
| benches/ | the bias deck, the pad and load model, bench scripts |
| squelchtap/ | measurements, trim search, bench runner and netlist converter (Python, numpy and scipy) |
| tests/ | pytest tests; tests/cases/ holds the project's own inputs |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| doc/ | design review, design failures |
