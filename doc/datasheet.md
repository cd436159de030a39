# squelchtap-pulser datasheet

squelchtap-pulser is an impulse-radio UWB pulse generator IP for SKY130 (sky130A, sky130_fd_pr devices and sky130_fd_sc_hd cells). It drives the differential dipole port of an asset-tracking tag with one Gaussian monocycle per request, into 100 ohms through the pad, bond-wire and package network, and sleeps between requests so that only leakage flows. Four taps of a complementary H-bridge switch in a timed order: A, then B with C, then D gives a positive monocycle, and C, then D with A, then B the negative one. Three current-starved delay stages set the lobe width, and a 3-bit static trim moves it, so you can centre the spectrum in the 3.1 to 5.0 GHz band at each corner. A synthesized SystemVerilog sequencer wakes the bias and the core for each request, fires one tap sequence, returns every tap to off, stops its own clock and sleeps.

## Block diagram

```
 clk, rst_n --->+-----------+ bias_en  +---------+ vbn, vcn +----------+ t1 t2 t3 +---------+ tap_a..d +---------------------+
 req, pol ----->| sequencer +--+------>| pg_bias +--------->| pg_delay +--------->| pg_edge +--------->| pg_output           |--> outp
 busy <---------+ (sky130   |  +-------------------------------------------------------------------->| hvt header, drivers,|
                |  hd cells)| fire ------------------------->| 3 stages |          |         |          | H-bridge, keepers,  |
                |           | arm, pol_q ------------------------------------------------>|         |          | 2 x MIM coupling    |--> outn
                +-----------+          +---------+          +----------+          +---------+          +---------------------+
 ibias (10 uA), trim[2:0] ---------------> pg_bias
```

| Block | View | Function |
|---|---|---|
| sequencer | rtl/sequencer.sv, synthesized to sky130_fd_sc_hd | Captures a request and its polarity, opens its own clock gate, raises bias_en and busy at once, loads pol_q, arms and fires the taps, then sleeps |
| pg_bias | xschem leaf | Cascode mirror from the bench current with binary-weighted trim segments; vcn comes from a replica cascode that is powered down with bias_en |
| pg_delay | hand-written SPICE, three pg_delay_stage leaves | Current-starved non-inverting stages; only the rising edge is starved; stage 3 drives a dummy stage so every stage sees the same load |
| pg_edge | xschem leaf | Static tap logic that steers the delay-tap edges by polarity and forms each tap window in one gate |
| pg_output | hand-written SPICE, drawn in Magic | Four tapered drivers, the H-bridge with its keepers, two MIM coupling capacitors and the hvt header that feeds the pull-up taps only while bias_en is high |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 250 MHz, free-running; while asleep it reaches only the static clock gate |
| rst_n | input | Asynchronous reset, active low |
| req | input | Pulse request; a rising edge while busy is low starts one event, and rising edges while busy is high are ignored; high for at least 1 ns |
| pol | input | Polarity of the requested pulse (0 positive, 1 negative); stable 1 ns around the rising edge of req |
| trim[2:0] | input | Static delay trim, CMOS levels; code 0 gives the shortest lobes |
| ibias | input | 10 uA sourced into the pin; pg_bias sinks it to vss through its reference diode, asleep or awake |
| outp, outn | output | Coupling-capacitor outputs to the pads (leg P to outp) |
| busy | output | Rises within 1 ns of an accepted request and falls at sleep, about 32 ns later, so requests must be at least that far apart |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 105 C |
| Clock | 250 MHz from the bench |
| Bias input | 10 uA into ibias, with 0.25 pF of pin and line |
| Load of each output | 0.25 pF pad, 1.0 nH bond wire with 1.0 ohm (Q = 25 at 4 GHz), 0.3 pF package pin, 50 ohms to ground; the differential output is the voltage between the two 50 ohm loads |
| Pulse rate | up to 100 k pulses/s for the average-current figure; requests at least one event (about 32 ns) apart |

The corners of the sign-off are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 105 C); the slow corners use high resistors and capacitors and the fast ones low.

## Results against the specification

Every figure below comes from the sign-off run of CI (`bash .ci/run` on a fresh clone of commit 55f2483), unless a row names another run. In the whole-circuit benches pg_output is the netlist extracted from its drawn layout, while pg_bias, pg_delay_stage and pg_edge are schematic netlists (xschem leaves with junction areas and estimated wire loads) and the sequencer is its synthesized gate netlist. The sign-off therefore reports these rows as met on the schematic. Only pg_output is drawn.

| Row of the specification | Limit | Worst | Corner | Source | Bench |
|---|---|---|---|---|---|
| Differential output into 100 ohms, worse polarity | at least 200 mVpp | 365.6 mVpp | ss_cold | extracted pg_output, schematic core | pulse |
| PSD peak with the best trim code | 3.1 to 5.0 GHz | 3.695 GHz (highest 4.30 GHz at ff_cold) | ff_hot | extracted pg_output, schematic core | pulse |
| Bandwidth at -10 dB | at least 500 MHz | 6.43 GHz | ff_hot | extracted pg_output, schematic core | pulse |
| Spurious output at wake-up and sleep | at most 10% of the main peak | 0.012% | ss_hot | extracted pg_output, schematic core | event |
| Wake-up from req to the first valid pulse, request at the slowest phase | at most 20 ns | 17.14 ns | ss_cold | extracted pg_output, schematic core | event |
| Average supply current at 100 k pulses/s | at most 2.5 uA | 1.285 uA | tt | extracted pg_output, schematic core, sequencer netlist | event |
| Standby current, bench bias excluded | at most 3 uA | 0.220 uA | ff_hot | extracted pg_output, schematic core, sequencer netlist | event |
| Valid events, both polarities, typical and every corner | 2 of 2 | 2 of 2 | every corner | extracted pg_output, schematic core, sequencer netlist | event |
| Differential output under mismatch, 10 samples | at least 200 mVpp | 598.3 mVpp | tt | extracted pg_output, schematic core | pulse |
| PSD peak under mismatch, 10 samples | 3.1 to 5.0 GHz | 3.735 to 4.225 GHz | tt | extracted pg_output, schematic core | pulse |
| Model against the transistors, peak-to-peak error | at most 10% | 3.90% | ff_cold | model against extracted pg_output, schematic core | model |
| Sequencer testbench around the model, failed checks | 0 | 0 of 3033 | none (logic) | RTL and model | seq_tb |
| Reset test, unknown outputs | 0 | 0 of 240 checks | none (logic) | synthesized netlist with the kit's cell models | seq_reset |
| Routed sequencer, router violations | 0 | 0 | slow and fast Liberty | routed layout | seq_flow |
| Setup slack with a 5% derate | at least 0 | 0.797 ns | slow Liberty | routed layout with the flow's extraction | seq_flow |
| Hold slack with a 5% derate | at least 0 | 0.296 ns | fast Liberty | routed layout with the flow's extraction | seq_flow |
| Stretch: differential output at typical | at least 400 mVpp | 601.7 mVpp | tt | extracted pg_output, schematic core | pulse |
| Stretch: polarity match under mismatch | at most 5% | 1.49% | tt | extracted pg_output, schematic core | pulse |

The figures at each corner are:

| Corner | Code | Output | PSD peak, positive / negative | -10 dB bandwidth | Wake | Event charge | Average current | Standby | Model error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 601.7 mVpp | 3.77 / 3.99 GHz | 6.55 GHz | 12.40 ns | 12.8 pC | 1.285 uA | 0.005 uA | 1.35% |
| ss_cold | 0 | 365.6 mVpp | 3.94 / 4.03 GHz | 6.82 GHz | 17.14 ns | 10.0 pC | 1.001 uA | 0.003 uA | 1.73% |
| ss_hot | 0 | 419.0 mVpp | 3.88 / 3.96 GHz | 6.88 GHz | 12.92 ns | 11.6 pC | 1.176 uA | 0.016 uA | 1.27% |
| ff_cold | 2 | 829.4 mVpp | 3.82 / 4.30 GHz | 6.46 GHz | 12.20 ns | 13.6 pC | 1.367 uA | 0.004 uA | 3.90% |
| ff_hot | 6 | 816.0 mVpp | 3.69 / 4.18 GHz | 6.43 GHz | 12.24 ns | 16.7 pC | 1.889 uA | 0.220 uA | 2.18% |

The specification states the average current at tt and the standby current at ff_hot only; the other corners' values are given for reference. The drawn pg_output passes DRC and LVS with 7634 um2 (`signoff run signoff/pg_output.toml`, same CI run), and its own output bench on the extraction gives 602 mVpp at tt and 364 mVpp at ss_cold.

![Positive pulse at the chosen code at the five corners (make plots, CI run of commit 55f2483)](plots_pulse_corners.png)

![Spectrum of the positive pulse against the band (make plots, CI run of commit 55f2483)](plots_spectrum_band.png)

## Trim

The trim code is static. Choose, at each corner, the code whose worse polarity has its PSD peak nearest 3.94 GHz, the geometric centre of the band. The table gives the PSD peak of the positive and the negative pulse for each code (pulse bench, extracted pg_output, schematic core, CI run of commit 55f2483); the chosen code is in bold.

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 5.07 / 5.28 | **3.94 / 4.03** | **3.88 / 3.96** | 4.82 / 5.37 | 5.63 / 6.01 |
| 1 | 4.74 / 4.93 | 3.73 / 3.81 | 3.75 / 3.83 | 4.26 / 4.78 | 5.24 / 5.64 |
| 2 | 4.42 / 4.60 | 3.52 / 3.58 | 3.63 / 3.70 | **3.82 / 4.30** | 4.89 / 5.31 |
| 3 | 4.14 / 4.33 | 3.33 / 3.38 | 3.54 / 3.60 | 3.47 / 3.90 | 4.59 / 5.03 |
| 4 | **3.77 / 3.99** | 3.10 / 3.14 | 3.38 / 3.44 | 3.00 / 3.36 | 4.07 / 4.57 |
| 5 | 3.58 / 3.80 | 2.96 / 2.98 | 3.27 / 3.33 | 2.79 / 3.13 | 3.86 / 4.36 |
| 6 | 3.42 / 3.62 | 2.81 / 2.84 | 3.17 / 3.22 | 2.62 / 2.94 | **3.69 / 4.18** |
| 7 | 3.27 / 3.48 | 2.70 / 2.73 | 3.09 / 3.13 | 2.46 / 2.77 | 3.52 / 4.02 |

Both slow corners choose code 0, so no faster code is left there. The trim moves the stage delay by 1.52 times at tt against the 2 times that the plan budgets (delay bench, schematic core); this and the other delay-line budgets that are still missed are listed in `signoff/pending`.

![Trim curve at the five corners (make plots, CI run of commit 55f2483)](plots_trim_curve.png)

## Wake and the request interface

bias_en and busy rise within about 0.5 ns of the request and the clock gate opens. pol_q is loaded once, at gated edge 1, arm rises at edge 2 and fire at edge 3, and the clock gate closes after busy falls. busy falls about 32 ns after the request, and a request is accepted from that moment on. The slowest request phase is 0.8 ns after a rising clock edge, where the opening runt of the clock gate is too short for the synchronizer, so the first capture is missed (phase sweep at ss_cold, `doc/crossings.md`). A request from 0.1 ns before to 2 ns after busy falls is served with its own polarity, and its first lobe peak comes 14.6 to 16.7 ns after req at ss_cold (`make rerequest`). The RTL testbench gives at most 15.95 ns from req to fire over a sweep of the request phase in 0.25 ns steps and 200 random requests.

![Wake at the slow request phase at ss_cold (make plots, CI run of commit 55f2483)](plots_wake_slow_phase.png)

## Spectrum against the indoor UWB mask

A 4 ms record of the model at 100 k pulses/s with random polarity meets the FCC indoor UWB limits (47 CFR 15.517) at every corner, with 13.3 dB of margin on the average mask at ff_hot and 29.4 dB in the GPS bands, taking the power into the 100 ohm load as the EIRP of a 0 dBi antenna (`make spectrum`, model, run of commit 51d508b). The -10 dB band of the port voltage starts near 0.9 GHz, below the 3.1 GHz that the rules ask of the whole transmitter with its antenna; the antenna or a filter in the tag must shape the low side. `doc/spectrum.md` gives the figures at each corner.

## Model

model/pulse_model.sv is a real-number model of the differential pulse for system simulation. The delay line places the tap edges at the measured fire-to-t1 delay and spacings, the tap logic of pg_edge forms the four tap commands, each leg is a switched supply behind its header resistance and reservoir, through the on-resistance of its tap with a measured edge and conduction lag, into the leg node, the coupling capacitor and the pad, bond-wire and package network with 50 ohms, and the output is the difference of the two legs. Its 17 parameters come from two block runs at the corner and code in use (`squelchtap.model.characterise`), a pg_delay run loaded by pg_edge and pg_output, and a pg_output run driven by kit buffers. The model agrees with the extracted core on peak-to-peak amplitude within 1.3 to 3.9% over the five corners (model bench). Both polarities of the model come out identical, since it treats the two legs and both tap orders alike, while the transistor pulses differ by up to 0.5 GHz in PSD peak. The model's PSD peak at the chosen code is 3.84, 3.87, 3.83, 4.11 and 3.96 GHz at tt, ss_cold, ss_hot, ff_cold and ff_hot.

## Planted faults

Four planted faults check that the sign-off catches slips that a designer could make. Each is a patch in tests/faults/ that the sign-off applies to a copy. The catches are from the CI run of commit 55f2483; the model figures of the delay-stage fault are from the model bench at tt on a patched copy, run outside CI.

| Fault | Caught by | Figure with the fault |
|---|---|---|
| Starving cascode of the delay stage drawn 64 um wide instead of 16 um | own row stage_code0_short (delay bench) | stage delay at code 0 of 124 to 185 ps against at most 114 ps; the model's PSD peak at tt falls from 3.84 GHz to 2.74 GHz, with spacings of 132.5 and 152.3 ps against 99.6 and 103.9 ps |
| Tap-logic pass gate of tap A wired to t3 instead of t2 | own row tap_window_long (edge bench) | longest tap window 223 to 259 ps against at most 103.5 ps |
| Keeper drain left open in the pg_output layout | LVS of pg_output | mismatch |
| Sequencer's last count 3 instead of 5, so the gate closes with fire high | seq_bench | 520 failed checks of 3291 |

## What was not run

- ngspice has no periodic noise analysis and its devices are silent in a transient, so no jitter figure is given; jitter was not estimated, not even from .noise.
- pg_bias, pg_delay_stage and pg_edge are not drawn, so every whole-circuit figure holds them as schematics with estimated wire loads.
- The SPICE benches simulate the Yosys netlist of the sequencer. The routed netlist adds a tree of clock buffers after the clock gate, buffers on req and port buffers; it was timed but not simulated.
- The path into the clock gate's enable is not timed by the flow, which infers no clock-gating check on an and2 cell. The event and phase benches cover it in SPICE.
- The flow's Liberty corners are at 1.60 V and 1.95 V, since the kit has no views at 1.62 V and 1.98 V.
- The crossings of supply, temperature and parasitics beyond the five corners, the request-phase sweep and the request sweep after busy falls run outside CI (`make crossings`, `make phase`, `make rerequest`); their results are in `doc/crossings.md`.
- The spectrum assumes a flat 0 dBi antenna; the tag's dipole was not modelled.
- The model bench repeats the pulse bench's trim search with fewer saved vectors and gets 604.3 mVpp at tt where the pulse bench gets 601.7 mVpp; the model is compared with its own bench's search. The cause of the 0.4% difference was not looked into.

## Plots

Every plot here is written by `make plots RUN=folder LABEL=name`, from the folder of a whole sign-off run (and from `build/spectrum` when `make spectrum` has run), into doc/plots_*.png.

![The drawn pg_output (Magic layout, rendered with KLayout by make plots)](plots_pg_output_layout.png)
