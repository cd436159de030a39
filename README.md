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

The figures below come from a whole sign-off run of the design at commit 930bcf8 (`signoff run signoff/squelchtap.toml -j 6`, six runs sharing eight cores), and the bench and corner that made each one are named beside it. In every whole-circuit bench pg_output and pg_bias are the netlists extracted from their drawn layouts (Magic, with coupling capacitance), pg_delay and pg_edge are schematic netlists (xschem leaves with junction areas; pg_edge with estimated wire loads, pg_delay without any), and the sequencer is the synthesized gate netlist converted to SPICE. pg_delay is drawn too, but its extraction is 17 to 26% slower than its schematic, so the whole circuit still simulates the schematic (see below and `signoff/pending`). With the drawn pg_delay the PSD peak at ss_cold falls below 3.1 GHz at every code, so the specification's PSD row fails there. The datasheet, `doc/datasheet.md`, gives every row of the specification with its worst corner, the trim table and the plots. `signoff sim signoff/squelchtap.toml BENCH --corner CORNER` repeats a bench.

The pulse bench fires each polarity in its own transient from the asleep operating point, with bias_en, arm and fire at the sequencer's shortest interval (fire 10.3 ns after bias_en). It runs all eight codes at each corner for the trim table. The event bench finds the request phase at which the opening runt of the clock gate stops taking a request at its own corner, requests 20 ps past it, so its wake is the slowest, and feeds each block from its own supply so that it can give the charge of each.

| Corner | Trim code | Output | PSD peak, positive / negative | Wake at the slow phase | Event charge | Average current | Standby |
|---|---|---|---|---|---|---|---|
| tt | 3 | 605.1 mVpp | 3.845 / 3.845 GHz | 15.88 ns | 13.09 pC | 1.314 uA | 0.005 uA |
| ss_cold | 0 | 363.0 mVpp | 3.775 / 3.770 GHz | 17.13 ns | 9.93 pC | 0.997 uA | 0.003 uA |
| ss_hot | 0 | 420.5 mVpp | 3.895 / 3.890 GHz | 16.77 ns | 11.88 pC | 1.204 uA | 0.016 uA |
| ff_cold | 1 | 833.7 mVpp | 3.945 / 3.945 GHz | 15.51 ns | 13.87 pC | 1.391 uA | 0.004 uA |
| ff_hot | 4 | 823.6 mVpp | 3.710 / 3.710 GHz | 15.58 ns | 17.04 pC | 1.933 uA | 0.230 uA |

Output and PSD peaks are from the pulse bench, the rest from the event bench. The ff_cold figures of the event and model benches come from `signoff sim signoff/squelchtap.toml event model --corner ff_cold` on commit 8f0d660, because in the sign-off run the code prediction, then eight delay lines side by side in one deck, failed its operating point at ff_cold. The prediction now fires one line with the trim altered between transients. Every event gave one pulse of the requested polarity and returned to sleep (2 of 2 at every corner), the request during busy was ignored, and spurious output stayed below 0.02% of the main peak. Under mismatch (10 fixed-seed samples at tt, each at the code found around its predicted one) the output spans 599.2 to 605.6 mVpp, the PSD peak 3.85 to 4.215 GHz at chosen codes 0 to 4, and the peaks of the two polarities match within 1.5%. The model agrees with the core on peak-to-peak amplitude within 0.27 to 3.48% over the five corners (model bench). The sequencer's testbench around the model gives 0 failures in 3033 checks, the reset test 0 unknown outputs in 240 checks, and the routed sequencer 0 router violations with 0.797 ns of setup and 0.296 ns of hold slack.

The charge of one event at tt splits into 2.00 pC in the sequencer, 2.02 pC in pg_bias, 1.01 pC in pg_delay, 3.16 pC in pg_edge and 4.91 pC in pg_output (event bench, one sense source per block), and the sum equals the single supply's 13.09 pC.

The first event's PSD peak lies 2.7% (tt), 3.3% (ss_cold), 2.4% (ff_cold) and 3.6% (ff_hot) above that of the pulse search at the same code, where the own row allows 2%. The event fires about 16 ns after bias_en, the search 10.3 ns, so the lobe width depends on the request phase by about 3%. The same pulse deck at tt and code 3 gives 3.845 GHz fired 10.3 ns after bias_en, 4.005 GHz at 16 ns and 4.015 GHz at 30 ns, so the delay line and its bias are still 3 to 4% slow at the earliest fire, where vcn is 74 mV below its settled 1.481 V (tt). This is open in `signoff/pending`.

### Drawn blocks

Each drawn block has its own configuration, which runs DRC, LVS and a block row on its extraction with bench fixtures in place of its neighbours.

| Block | Area | Block row | Figure on the extraction | Verdict |
|---|---|---|---|---|
| pg_output | 7634 um2 | output_pp, at least 200 mVpp | 364 mVpp at ss_cold | PASS |
| pg_delay | 2298 um2 | stage_code0_short, at most 114 ps | 80.8 (ff_hot) to 128.5 ps (ss_cold) | OPEN |
| pg_bias | 2039 um2 | bias_settle, at most 10.3 ns | 6.5 (ff_hot) to 10.1 ns (ss_cold) | PASS |

pg_delay draws one stage once and places it four times in signal order; its taps leave on equal wires and vbn and vcn run the row between vss lines. Its extraction adds about 7 fF on mid, 6 fF on upper and 8 fF on each tap per stage, and the stage delay at code 0 grows from 102.3 to 128.5 ps at ss_cold (delay_block bench). The slow corners already choose code 0, so the stage must be sped up before its extraction can stand in the whole circuit. pg_bias draws every mirror device from one 0.5/0.5 um unit, with the reference and trim segments interdigitated between end dummies. The planted delay-stage fault now patches the schematic and the layout script together, and a stage placed mirrored is caught by LVS.

The bias, delay, asleep and phase benches feed no row, so `signoff run` does not run them; `signoff sim` does. The bias and delay benches probe devices by name, so they run with `--schematic`. The design budgets of the delay line that are still missed after three recorded attempts stand in `signoff/pending` with their best figures. The crossings and the request-phase sweep are in `doc/crossings.md`, and the spectrum against the FCC indoor UWB mask in `doc/spectrum.md`.

### Bench time

Wall time of each run in the sign-off run above, one ngspice thread each with six runs sharing eight cores:

| Bench | Time per corner or sample |
|---|---|
| pulse, eight codes and both polarities | 170 to 200 s |
| pulse, a mismatch sample | 154 to 251 s |
| event, with the code prediction, the runt cutoff search (11 short runs) and a 216 ns whole-circuit run | 680 to 746 s |
| model, with the code prediction, two block runs and the model | 242 to 270 s |
| seq_tb, seq_reset, seq_flow | 205 s, under 10 s, 124 s |

## Using it

```
make demo       # one event at typical at the datasheet's code, and a plot in build/demo/event.png
make check      # build, unit tests and every sign-off configuration
make layout     # draw pg_output, pg_delay and pg_bias in Magic (build/layout/)
make picture    # render the drawn pg_output to doc/plots_pg_output_layout.png
make plots RUN=folder LABEL=name  # datasheet plots of a whole sign-off run, into doc/plots_*.png
make phase      # find the runt cutoff and sweep the request phase at the five corners
make rerequest  # request again just after busy falls, at ss_cold and ff_cold
make crossings  # each block's shortest bench at the crossing corners
make spectrum   # long random-polarity train through the model against the indoor UWB mask
make seq        # the sequencer's Icarus testbench and reset test
make flow       # place and route the sequencer into build/flow
```

`make build` netlists the xschem leaves, synthesizes `rtl/sequencer.sv` with Yosys to sky130_fd_sc_hd, converts the gate netlist to SPICE with `python3 -m squelchtap.netlist` and draws pg_output, pg_delay and pg_bias in Magic. `make demo` takes about a minute and a half. The Python parts need numpy, scipy, matplotlib and pytest. `make phase`, `make rerequest`, `make crossings` and `make spectrum` run outside CI; their results are kept in `doc/crossings.md` and `doc/spectrum.md`. The Icarus benches need Icarus Verilog 13 (`iverilog -g2012`), and the flow needs OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`.

## Sign-off

The project needs the `signoff` tool on PATH (`signoff help`). `make signoff` runs every configuration in signoff/: `signoff/pg_output.toml`, `signoff/pg_delay.toml` and `signoff/pg_bias.toml` check the drawn blocks (DRC, LVS, extraction and each block's own bench), and `signoff/squelchtap.toml` simulates every bench of the whole circuit at every corner of the locked limits and holds each figure to the specification. The drawn blocks run beside the whole circuit and their reports are printed after it. The last line of each run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its reason and measured figure, and is still run and printed. CI prints that list before it runs the sign-off.

## Layout of the repository

| Folder | Holds |
|---|---|
| xschem/ | leaf schematics and symbols (pg_bias, pg_delay_stage, pg_edge, pg_driver, pg_bridge), edited in xschem |
| spice/ | hand-written levels: pg_delay, pg_output, pg_core, squelchtap |
| layout/ | one Magic Tcl script per drawn cell (pg_output, pg_delay, pg_bias), the device and via procedures that they share, and the picture renderer |
| rtl/ | the sequencer |
| model/ | the real-number pulse model and its testbenches (pulse, train, sequencer, reset) |
| flow/ | the sequencer's Yosys script for the simulation netlist, and the script, configuration and constraints of its routed flow |
| benches/ | decks (bias, delay, edge, output, and the block benches of pg_delay and pg_bias with their fixtures), the pad and load model, command benches, and the configurations that run outside CI (crossings, rerequest, spectrum, demo) |
| squelchtap/ | measurements, trim search, bench runner, plots and netlist converter (Python) |
| tests/ | pytest tests; tests/cases/ holds the project's own inputs and tests/faults/ the planted faults |
| signoff/ | the configurations, the copies of the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, crossings, spectrum, plots |
