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

bias_en also switches the supply of the delay stages' restoring pull-ups inside pg_delay, through an hvt header, so that they do not leak while asleep.

## Results

The figures below come from the sign-off run of CI (`bash .ci/run` on a fresh clone of commit 55f2483, which ends in SIGNOFF PASS for both configurations), and the bench and corner that made each one are named beside it. The datasheet, `doc/datasheet.md`, gives every row of the specification with its worst corner, the trim table and the plots. In every whole-circuit bench pg_output is the netlist extracted from its drawn layout (Magic, with coupling capacitance), while pg_bias, pg_delay_stage and pg_edge are schematic netlists (xschem leaves with junction areas and estimated wire loads) and the sequencer is the synthesized gate netlist converted to SPICE. The core apart from pg_output is not drawn yet. `signoff sim signoff/squelchtap.toml BENCH --corner CORNER` repeats a bench.

| Figure | Value | Run |
|---|---|---|
| Differential output, worse polarity | 601.7 mVpp | pulse, tt |
| PSD peak at the chosen code, positive and negative pulse | 3.77 and 3.99 GHz | pulse, tt |
| Bandwidth at -10 dB | 6.55 GHz | pulse, tt |
| Trim code chosen | 4 | pulse, tt |
| Lobe widths (tap spacing) | 101.8 ps and 106.9 ps | pulse, tt |
| Polarity mismatch of the peaks | 1.2 % | pulse, tt |
| Differential output under mismatch, 10 samples | 598 to 607 mVpp | pulse, tt mismatch |
| PSD peak under mismatch, 10 samples | 3.74 to 4.23 GHz | pulse, tt mismatch |
| Polarity mismatch under mismatch, 10 samples | at most 1.5 % | pulse, tt mismatch |
| Valid events, one of each polarity, whole circuit with the sequencer | 2 of 2 | event, tt |
| Requests during busy correctly ignored | 1 of 1 | event, tt |
| Wake time from req to the first lobe peak, request at the slowest phase | 12.4 ns | event, tt |
| Lobe width of the second event against the first | +0.3 % | event, tt |
| Spurious output, share of the main peak | 0.002 % | event, tt |
| Charge of one event | 12.8 pC | event, tt |
| Average current at 100 k pulses/s | 1.29 uA | event, tt |
| Standby current | 0.005 uA | event, tt |
| Drawn pg_output: DRC errors, LVS, area | 0, match, 7634 um2 | `signoff run signoff/pg_output.toml` |
| Model against the extracted core, peak-to-peak error, worst corner | 3.90 % (ff_cold; 1.35 % at tt) | model, every corner |
| Model PSD peak at the chosen code | 3.84 GHz | model, tt |
| Sequencer testbench around the model, failed checks | 0 of 3033 | seq_tb |
| Worst request to fire in the sequencer testbench | 15.95 ns | seq_tb |
| Reset test on the synthesized netlist, unknown outputs | 0 of 240 checks | seq_reset |
| Routed sequencer: router violations, setup and hold slack with a 5% derate | 0, 0.797 ns (slow), 0.296 ns (fast) | seq_flow |
| Planted faults caught (delay stage, tap logic, layout, sequencer) | 4 of 4 | faults of both configurations |

![Positive pulse at the chosen code at the five corners (make plots, CI run of commit 55f2483, extracted pg_output, schematic core)](doc/plots_pulse_corners.png)

![The drawn pg_output (Magic layout, rendered with KLayout by make plots)](doc/plots_pg_output_layout.png)

The sign-off gives these figures at every corner (pulse and event benches). PSD peaks are given for the positive and the negative pulse at the chosen code, and the event bench times its first request at the slowest request phase, 0.8 ns after a clock rising edge (see `doc/crossings.md`).

| Corner | Trim code | Output | PSD peak | Valid events | Wake | Average current | Standby |
|---|---|---|---|---|---|---|---|
| tt | 4 | 601.7 mVpp | 3.77 / 3.99 GHz | 2 | 12.40 ns | 1.29 uA | 0.005 uA |
| ss_cold | 0 | 365.6 mVpp | 3.94 / 4.03 GHz | 2 | 17.14 ns | 1.00 uA | 0.003 uA |
| ss_hot | 0 | 419.0 mVpp | 3.88 / 3.96 GHz | 2 | 12.92 ns | 1.18 uA | 0.016 uA |
| ff_cold | 2 | 829.4 mVpp | 3.82 / 4.30 GHz | 2 | 12.20 ns | 1.37 uA | 0.004 uA |
| ff_hot | 6 | 816.0 mVpp | 3.69 / 4.18 GHz | 2 | 12.24 ns | 1.89 uA | 0.220 uA |

The block benches, run with `signoff sim signoff/squelchtap.toml delay bias asleep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` on the same design, give the stage delay of the trimmed line loaded by pg_edge and the extracted pg_output, the settling of the starving current after bias_en rises (0.25 pF on the ibias pin) and the supply current of every block asleep:

| Corner | Stage delay, code 0 / 7 | Code 7 over code 0 | Starving current settled to 2%, code 0 / 7 | Supply current asleep, all blocks |
|---|---|---|---|---|
| tt | 78.1 / 118.5 ps | 1.52 | 8.4 / 5.2 ns | 1.9 nA |
| ss_cold | 104.0 / 148.5 ps | 1.43 | 9.3 / 5.8 ns | 0.2 nA |
| ss_hot | 100.9 / 125.4 ps | 1.24 | 7.9 / 5.0 ns | 7.6 nA |
| ff_cold | 79.1 / 157.8 ps | 2.00 | 7.2 / 4.7 ns | 1.3 nA |
| ff_hot | 65.7 / 105.0 ps | 1.60 | 7.4 / 4.5 ns | 87.6 nA |

At ff_hot the asleep current splits into 0.16 nA in pg_bias, 7.1 nA in pg_delay, 11.1 nA in pg_edge, 55.8 nA in the extracted pg_output and 13.4 nA in the sequencer. The trim range, the corner spread and the bias settling miss budgets of the plan, which stand in `signoff/pending` (see `doc/failures.md`); the PSD peak is in band at every corner all the same.

The drawn pg_output (`signoff run signoff/pg_output.toml`) passes DRC and LVS with 7634 um2 of area, and its output bench on the extraction gives 602 mVpp at tt, 364 mVpp at ss_cold, 424 mVpp at ss_hot, 842 mVpp at ff_cold and 827 mVpp at ff_hot. The extraction holds 98.6 fF between each leg and its pad-side coupling node beside the MIM capacitor itself, which may count the MIM fringe twice; this was not checked against another extractor. The crossings of supply, temperature and parasitics and the request-phase sweep are in `doc/crossings.md`.

The bias, asleep and phase benches feed no row, so `signoff run` does not run them; `signoff sim` does. The delay bench feeds the design-budget row stage_code0_short. The design budgets of the delay line that are still missed after three recorded attempts stand in `signoff/pending` with their best figures. The spectrum of a long random-polarity train through the model meets the FCC indoor UWB limits with at least 13.3 dB of margin (`make spectrum`, `doc/spectrum.md`).

## Using it

```
make demo       # one event at typical, and a plot in build/demo/event.png
make check      # build, unit tests and both sign-off configurations
make layout     # draw pg_output in Magic (build/layout/pg_output.mag)
make picture    # render the drawn pg_output to doc/plots_pg_output_layout.png
make plots RUN=folder LABEL=name  # datasheet plots of a whole sign-off run, into doc/plots_*.png
make phase      # sweep the request phase over one clock period at ss_cold
make rerequest  # request again just after busy falls, at ss_cold and ff_cold
make crossings  # each block's shortest bench at the crossing corners
make spectrum   # long random-polarity train through the model against the indoor UWB mask
make seq        # the sequencer's Icarus testbench and reset test
make flow       # place and route the sequencer into build/flow
```

`make build` netlists the xschem leaves, synthesizes `rtl/sequencer.sv` with Yosys to sky130_fd_sc_hd, converts the gate netlist to SPICE with `python3 -m squelchtap.netlist` and draws pg_output in Magic. The Python parts need numpy, scipy, matplotlib and pytest. `make phase`, `make rerequest`, `make crossings` and `make spectrum` run outside CI; their results are kept in `doc/crossings.md` and `doc/spectrum.md`. The Icarus benches need Icarus Verilog 13 (`iverilog -g2012`), and the flow needs OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`.

## Sign-off

The project needs the `signoff` tool on PATH (`signoff help`). `make signoff` runs `signoff run signoff/pg_output.toml`, which checks the drawn output stage (DRC, LVS, extraction and its output bench), and then `signoff run signoff/squelchtap.toml`, which simulates every bench of the whole circuit at every corner of the locked limits and holds each figure to the specification. The last line of each run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason and measured figure, and is still run and printed. CI prints that list before it runs the sign-off.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics and symbols (pg_bias, pg_delay_stage, pg_edge, pg_driver, pg_bridge), edited in xschem |
| spice/ | hand-written levels: pg_delay, pg_output, pg_core, squelchtap |
| layout/ | the Magic Tcl script that draws pg_output, and its picture renderer |
| rtl/ | the sequencer |
| model/ | the real-number pulse model and its testbenches (pulse, train, sequencer, reset) |
| flow/ | the sequencer's Yosys script for the simulation netlist, and the script, configuration and constraints of its routed flow |
| benches/ | decks (bias, delay, edge, output), the pad and load model, command benches, and the configurations that run outside CI (crossings, rerequest, spectrum) |
| squelchtap/ | measurements, trim search, bench runner, plots and netlist converter (Python) |
| tests/ | pytest tests; tests/cases/ holds the project's own inputs and tests/faults/ the planted faults |
| signoff/ | both configurations, the copies of the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossings, spectrum, plots |
