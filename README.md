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
| Differential output, worse polarity | 563 mVpp | pulse, tt, schematic |
| PSD peak at the chosen code, worse polarity | 3.56 GHz | pulse, tt, schematic |
| Bandwidth at -10 dB | 6.3 GHz | pulse, tt, schematic |
| Trim code chosen | 0 | pulse, tt, schematic |
| Lobe widths (tap spacing) | 101 ps and 103 ps | pulse, tt, schematic |
| Polarity mismatch of the peaks | 0.7 % | pulse, tt, schematic |
| Overlap of pull-up and pull-down on a leg, all codes | 0 ps | pulse, tt, schematic |
| Differential output under mismatch, 10 samples | 558 to 567 mVpp | pulse, tt mismatch, schematic |
| PSD peak under mismatch, 10 samples | 3.44 to 3.67 GHz | pulse, tt mismatch, schematic |
| Polarity mismatch under mismatch, 10 samples | at most 1.8 % | pulse, tt mismatch, schematic |
| Valid events, one of each polarity, whole circuit with the sequencer | 2 of 2 | event, tt, schematic |
| Requests during busy correctly ignored | 1 of 1 | event, tt, schematic |
| Wake time from req to the first lobe peak | 12.98 ns | event, tt, schematic |
| Spurious output, share of the main peak | 0.003 % | event, tt, schematic |
| Charge of one event | 8.8 pC | event, tt, schematic |
| Average current at 100 k pulses/s | 0.89 uA | event, tt, schematic |
| Standby current | 0.003 uA | event, tt, schematic |
| Valid events and standby current | 2 of 2, 0.082 uA | event, ff_hot, schematic |
| vcn settling after power-down release (codes 0 and 7) | 3.6 ns | bias, tt, schematic |
| Starving current settling, code 0 and code 7 | 4.0 ns and 1.9 ns | bias, tt, schematic |
| Starving current settling, code 0 and code 7 | 6.3 ns and 5.4 ns | bias, ss_cold, schematic |
| Supply current asleep, all blocks | 1.4 nA | asleep, tt, schematic |
| Supply current asleep: pg_bias, pg_delay, pg_edge, pg_output, sequencer | 0.04, 1.7, 5.1, 4.1 and 13.4 nA (24.3 nA in all) | asleep, ff_hot, schematic |

![Differential output and its spectrum at code 0, both polarities (pulse bench, tt, schematic)](doc/pulse_tt.png)

![Two events of the whole circuit with the sequencer: request, busy, differential output and supply current (event bench, tt, schematic)](doc/event_tt.png)

The whole sign-off (`make check`) gives these figures at every corner, each on the schematic:

| Corner | Trim code | Output | PSD peak | Valid events | Wake | Standby |
|---|---|---|---|---|---|---|
| tt | 0 | 563 mVpp | 3.56 GHz | 2 | 12.98 ns | 0.003 uA |
| ss_cold | 0 | 340 mVpp | 1.83 GHz | 0 | none | 0.003 uA |
| ss_hot | 0 | 377 mVpp | 2.36 GHz | 0 | none | 0.007 uA |
| ff_cold | 7 | 764 mVpp | 4.07 GHz | 2 | 12.77 ns | 0.003 uA |
| ff_hot | 7 | 729 mVpp | 4.40 GHz | 2 | 12.8 ns | 0.082 uA |

The bias and asleep benches feed no row of the specification, so `signoff run` skips them; `signoff sim` runs them. Only tt, ff_hot (event, asleep, bias) and ss_cold (bias) were run one bench at a time while designing. What the slow corners miss stands in `signoff/pending`. At ss_cold and ss_hot the delay line runs 1.5 to 2 times slower than at tt, so the PSD peak falls below the band there (see `doc/failures.md`).

## Using it

```
make demo       # one event at typical, and a plot in build/demo/event.png
make check      # build, unit tests and both sign-off configurations
make layout     # draw pg_output in Magic (build/layout/pg_output.mag)
make picture    # render the drawn pg_output to doc/pg_output_layout_magic_klayout.png
make phase      # sweep the request phase over one clock period at ss_cold
make crossings  # each block's shortest bench at the crossing corners
```

`make build` netlists the xschem leaves, synthesizes `rtl/sequencer.sv` with Yosys to sky130_fd_sc_hd, converts the gate netlist to SPICE with `python3 -m squelchtap.netlist` and draws pg_output in Magic. The Python parts need numpy, scipy, matplotlib and pytest. `make phase` and `make crossings` run outside CI, and their results are kept in `doc/crossings.md`.

## Sign-off

The project needs the `signoff` tool on PATH (`signoff help`). `make signoff` runs `signoff run signoff/pg_output.toml`, which checks the drawn output stage (DRC, LVS, extraction and its output bench), and then `signoff run signoff/squelchtap.toml`, which simulates every bench of the whole circuit at every corner of the locked limits and holds each figure to the specification. The last line of each run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason and measured figure, and is still run and printed.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics and symbols (pg_bias, pg_delay_stage, pg_edge, pg_driver, pg_bridge), edited in xschem |
| spice/ | hand-written levels: pg_delay, pg_output, pg_core, squelchtap |
| layout/ | the Magic Tcl script that draws pg_output, and its picture renderer |
| rtl/, flow/ | the sequencer and its Yosys script |
| benches/ | decks (bias, delay, edge, output), the pad and load model, command benches and the crossing corners |
| squelchtap/ | measurements, trim search, bench runner, plots and netlist converter (Python) |
| tests/ | pytest tests; tests/cases/ holds the project's own inputs and tests/faults/ the planted faults |
| signoff/ | both configurations, the copies of the locked limits and the pending list |
| doc/ | design review, design failures, crossings, plots |
