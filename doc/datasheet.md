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
| pg_bias | xschem leaf, drawn in Magic | Cascode mirror from the bench current with binary-weighted trim segments; vcn comes from a replica cascode that is powered down with bias_en |
| pg_delay | hand-written SPICE, three pg_delay_stage leaves, drawn in Magic | Current-starved non-inverting stages; only the rising edge is starved; stage 3 drives a dummy stage so every stage sees the same load |
| pg_edge | xschem leaf | Static tap logic that steers the delay-tap edges by polarity and forms each tap window in one gate |
| pg_output | hand-written SPICE, drawn in Magic | Four tapered drivers, the H-bridge with its keepers, two MIM coupling capacitors and the hvt header that feeds the pull-up taps only while bias_en is high |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 250 MHz, free-running; while asleep it reaches only the static clock gate |
| rst_n | input | Asynchronous reset, active low. After power-up, and after ibias first flows, vbn charges from the bias input alone, and a request before it has settled gives no pulse: send the first request at least 1 us after vdd is up and ibias flows (see Wake and the request interface) |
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

Every figure below comes from a whole sign-off run of commit 930bcf8 (`signoff run signoff/squelchtap.toml`), unless a row names another run. In the whole-circuit benches pg_output and pg_bias are the netlists extracted from their drawn layouts, pg_delay and pg_edge are schematic netlists (xschem leaves with junction areas; pg_edge with estimated wire loads), and the sequencer is its synthesized gate netlist. pg_delay is drawn but simulated here as its schematic, because its extraction is 17 to 26% slower (see the trim section). Each pulse of the pulse bench is fired from the asleep state at the sequencer's shortest interval, and the event bench requests just past the runt cutoff of its corner, so its wake is the slowest.

| Row of the specification | Limit | Worst | Corner | Source | Bench |
|---|---|---|---|---|---|
| Differential output into 100 ohms, worse polarity | at least 200 mVpp | 363.0 mVpp | ss_cold | extracted pg_output and pg_bias, schematic pg_delay and pg_edge | pulse |
| PSD peak with the best trim code | 3.1 to 5.0 GHz | fails at ss_cold with the drawn pg_delay (about 3.0 GHz at code 0); 3.71 GHz at ff_hot with its schematic | ss_cold; ff_hot | same, and the drawn pg_delay's stage delay for the ss_cold estimate | pulse; delay_block |
| Bandwidth at -10 dB | at least 500 MHz | 6.46 GHz | ff_hot | same | pulse |
| Spurious output at wake-up and sleep | at most 10% of the main peak | 0.011% | ss_hot | same, with the sequencer netlist | event |
| Wake-up from req to the first valid pulse, request at the slowest phase | at most 20 ns | 17.13 ns | ss_cold | same, with the sequencer netlist | event |
| Average supply current at 100 k pulses/s | at most 2.5 uA | 1.314 uA | tt | same, with the sequencer netlist | event |
| Standby current, bench bias excluded | at most 3 uA | 0.230 uA | ff_hot | same, with the sequencer netlist | event |
| Valid events, both polarities, typical and every corner | 2 of 2 | 2 of 2 | every corner | same, with the sequencer netlist | event |
| Differential output under mismatch, 10 samples | at least 200 mVpp | 599.2 mVpp | tt | extracted pg_output and pg_bias, schematic pg_delay and pg_edge | pulse |
| PSD peak under mismatch, 10 samples | 3.1 to 5.0 GHz | 3.85 to 4.215 GHz | tt | same | pulse |
| Model against the transistors, peak-to-peak error | at most 10% | 3.48% | ff_cold | model against the same core | model |
| Sequencer testbench around the model, failed checks | 0 | 0 of 3033 | none (logic) | RTL and model | seq_tb |
| Reset test, unknown outputs | 0 | 0 of 240 checks | none (logic) | synthesized netlist with the kit's cell models | seq_reset |
| Routed sequencer, router violations | 0 | 0 | slow and fast Liberty | routed layout | seq_flow |
| Setup slack with a 5% derate | at least 0 | 0.797 ns | slow Liberty | routed layout with the flow's extraction | seq_flow |
| Hold slack with a 5% derate | at least 0 | 0.296 ns | fast Liberty | routed layout with the flow's extraction | seq_flow |
| Stretch: differential output at typical | at least 400 mVpp | 605.1 mVpp | tt | extracted pg_output and pg_bias, schematic pg_delay and pg_edge | pulse |
| Stretch: polarity match under mismatch | at most 5% | 1.50% | tt | same | pulse |

The figures at each corner are:

| Corner | Code | Output | PSD peak, positive / negative | -10 dB bandwidth | Wake | Event charge | Average current | Standby | Model error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 605.1 mVpp | 3.845 / 3.845 GHz | 6.68 GHz | 15.88 ns | 13.09 pC | 1.314 uA | 0.005 uA | 1.49% |
| ss_cold | 0 | 363.0 mVpp | 3.775 / 3.770 GHz | 6.53 GHz | 17.13 ns | 9.93 pC | 0.997 uA | 0.003 uA | 0.27% |
| ss_hot | 0 | 420.5 mVpp | 3.895 / 3.890 GHz | 6.91 GHz | 16.77 ns | 11.88 pC | 1.204 uA | 0.016 uA | 1.55% |
| ff_cold | 1 | 833.7 mVpp | 3.945 / 3.945 GHz | 6.69 GHz | 15.51 ns | 13.87 pC | 1.391 uA | 0.004 uA | 3.48% |
| ff_hot | 4 | 823.6 mVpp | 3.710 / 3.710 GHz | 6.46 GHz | 15.58 ns | 17.04 pC | 1.933 uA | 0.230 uA | 1.77% |

The ff_cold figures of the event and model benches come from `signoff sim signoff/squelchtap.toml event model --corner ff_cold` on commit 8f0d660, because in the sign-off run the code prediction, then eight delay lines side by side in one deck, failed its operating point at ff_cold. The prediction now fires one line with the trim altered between transients.

The charge of one event splits over the blocks as below (event bench, each block on its own supply source; the sum equals the single supply's charge):

| Corner | Sequencer | pg_bias | pg_delay | pg_edge | pg_output | All |
|---|---|---|---|---|---|---|
| tt | 2.00 pC | 2.02 pC | 1.01 pC | 3.16 pC | 4.91 pC | 13.09 pC |
| ss_cold | 1.77 pC | 1.66 pC | 0.62 pC | 2.76 pC | 3.13 pC | 9.93 pC |
| ss_hot | 1.79 pC | 1.68 pC | 0.97 pC | 2.86 pC | 4.59 pC | 11.88 pC |
| ff_cold | 2.26 pC | 1.93 pC | 0.97 pC | 3.49 pC | 5.22 pC | 13.87 pC |
| ff_hot | 2.49 pC | 2.21 pC | 1.45 pC | 3.82 pC | 7.07 pC | 17.04 pC |

The specification states the average current at tt and the standby current at ff_hot only; the other corners' values are given for reference. The drawn blocks pass DRC and LVS in their own configurations: pg_output with 7634 um2, pg_delay with 2298 um2 and pg_bias with 2039 um2. pg_output's own output bench on its extraction gives 602 mVpp at tt and 364 mVpp at ss_cold, and pg_bias settles its starving current within 2% 6.5 to 10.1 ns after bias_en, before the earliest fire at 10.3 ns (bias_block bench). pg_delay's own row, a stage delay of at most 114 ps at code 0, is missed on its extraction at ss_cold (128.5 ps) and ss_hot (120.2 ps) and is open in `signoff/pending`.

![Positive pulse at the chosen code at the five corners (make plots, sign-off run of commit 930bcf8)](plots_pulse_corners.png)

![Spectrum of the positive pulse against the band (make plots, sign-off run of commit 930bcf8)](plots_spectrum_band.png)

## Trim

The trim code is static. Choose, at each corner, the code whose worse polarity has its PSD peak nearest 3.94 GHz, the geometric centre of the band. The table gives the PSD peak of the positive and the negative pulse for each code (pulse bench, each polarity fired from the asleep state, extracted pg_output and pg_bias, schematic pg_delay and pg_edge, sign-off run of commit 930bcf8); the chosen code is in bold.

| Code | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0 | 4.755 / 4.750 | **3.775 / 3.770** | **3.895 / 3.890** | 4.485 / 4.480 | 5.300 / 5.290 |
| 1 | 4.430 / 4.425 | 3.595 / 3.590 | 3.765 / 3.760 | **3.945 / 3.945** | 4.875 / 4.870 |
| 2 | 4.130 / 4.130 | 3.405 / 3.400 | 3.645 / 3.640 | 3.530 / 3.525 | 4.525 / 4.520 |
| 3 | **3.845 / 3.845** | 3.225 / 3.225 | 3.535 / 3.535 | 3.190 / 3.190 | 4.190 / 4.190 |
| 4 | 3.445 / 3.445 | 2.965 / 2.965 | 3.355 / 3.350 | 2.790 / 2.790 | **3.710 / 3.710** |
| 5 | 3.250 / 3.250 | 2.820 / 2.820 | 3.240 / 3.240 | 2.585 / 2.585 | 3.485 / 3.485 |
| 6 | 3.095 / 3.095 | 2.695 / 2.695 | 3.140 / 3.140 | 2.415 / 2.415 | 3.320 / 3.320 |
| 7 | 2.940 / 2.940 | 2.575 / 2.575 | 3.050 / 3.050 | 2.260 / 2.260 | 3.145 / 3.145 |

Both polarities now agree within 0.2% at every code and corner. The first release fired the negative pulse 5 ns after the positive one with the bias still recovering, which showed up to 0.5 GHz between them. Both slow corners choose code 0, so no faster code is left there, and ss_cold sits 14% above the 3.3 GHz design margin of the PSD peak. The drawn pg_delay is 26% slower than its schematic at ss_cold (delay_block bench), which takes that corner to about 3.0 GHz, below the band, so the PSD row fails at ss_cold with the drawn pg_delay, and the whole circuit keeps simulating the schematic pg_delay until the stage is sped up. The trim moves the stage delay by 1.52 times at tt against the 2 times that the plan budgets (delay bench of the first release, schematic); this and the other delay-line budgets that are still missed are listed in `signoff/pending`.

![Trim curve at the five corners (make plots, sign-off run of commit 930bcf8)](plots_trim_curve.png)

## Wake and the request interface

bias_en and busy rise within about 0.5 ns of the request and the clock gate opens. pol_q is loaded once, at gated edge 1, arm rises at edge 2 and fire at edge 3, and the clock gate closes after busy falls. busy falls about 32 ns after the request, and a request is accepted from that moment on. A request that comes shortly after a rising clock edge is taken by the opening runt of the clock gate; past a cutoff it waits a whole clock period more, so the wake is slowest for a request just past the cutoff. The cutoff lies 0.798 ns (ss_cold), 0.927 ns (ss_hot), 1.296 ns (tt), 1.425 ns (ff_hot) and 1.455 ns (ff_cold) after the edge (`make phase`, `doc/crossings.md`), and the event bench finds it at its own corner and requests 20 ps past it. The latest cutoff gives the shortest interval from bias_en to fire, about 10.3 ns, at which the pulse bench fires. A request from 0.1 ns before to 2 ns after busy falls is served with its own polarity (`make rerequest`, first release). The RTL testbench gives at most 15.95 ns from req to fire over a sweep of the request phase in 0.25 ns steps and 200 random requests.

After power-up, and after ibias first flows, vbn charges from the 10 uA bias input alone. A request before vbn has settled gives no pulse, while busy rises and falls as for any event, so nothing at the ports shows the loss. The capacitance on vbn is about 2.5 pF: 1.41 pF of gate in pg_bias (1.33 pF in the 8/20 um reservoir, 0.08 pF in the mirror copies), 0.80 pF in the four 48/0.5 um sources of pg_delay, and the 0.25 pF of pin and line on ibias, which pg_bias joins to vbn. The gate figures take the full oxide capacitance of 8.3 fF/um2 (4.15 nm oxide). Charging it to the settled vbn of 0.855 V (tt, code 3, pulse deck; `doc/failures.md`) takes 2.5 pF x 0.855 V / 10 uA = 0.21 us, and even to the highest supply of 1.98 V it takes 0.49 us. The last part of the charge is slower, because the reference diode takes a growing share of the bias current as vbn nears its settled value. Send the first request at least 1 us after vdd is up and ibias flows. rst_n may be released earlier, since the sequencer does not depend on vbn.

The PSD peak of the first event, fired about 16 ns after bias_en, lies 2.7% (tt), 3.3% (ss_cold), 2.4% (ff_cold) and 3.6% (ff_hot) above that of the pulse bench at the same code, so the lobe width depends on the request phase by about 3%. The same pulse deck at tt and code 3 gives 3.845 GHz fired 10.3 ns after bias_en, 4.005 GHz at 16 ns and 4.015 GHz at 30 ns, so the delay line and its bias are still 3 to 4% slow at the earliest fire, where vcn is 74 mV below its settled 1.481 V (tt). The project's own row allows 2%, and this is open in `signoff/pending`.

![Wake at the slow request phase at ss_cold (make plots, sign-off run of commit 930bcf8)](plots_wake_slow_phase.png)

## Spectrum against the indoor UWB mask

A 4 ms record of the model at 100 k pulses/s with random polarity meets the FCC indoor UWB limits (47 CFR 15.517) at every corner, with 12.4 dB of margin on the average mask at ff_hot and 28.6 dB in the GPS bands, taking the power into the 100 ohm load as the EIRP of a 0 dBi antenna (`make spectrum`, model, run of commit 8f0d660). The transistor pulses at the chosen code give 11.9 dB at ff_hot for either polarity, within 0.6 dB of the model at every corner. The -10 dB band of the port voltage starts near 0.9 GHz, below the 3.1 GHz that the rules ask of the whole transmitter with its antenna; the antenna or a filter in the tag must shape the low side. `doc/spectrum.md` gives the figures at each corner.

## Model

model/pulse_model.sv is a real-number model of the differential pulse for system simulation. The delay line places the tap edges at the measured fire-to-t1 delay and spacings, the tap logic of pg_edge forms the four tap commands, each leg is a switched supply behind its header resistance and reservoir, through the on-resistance of its tap with a measured edge and conduction lag, into the leg node, the coupling capacitor and the pad, bond-wire and package network with 50 ohms, and the output is the difference of the two legs. Its 17 parameters come from two block runs at the corner and code in use (`squelchtap.model.characterise`), a pg_delay run loaded by pg_edge and pg_output, and a pg_output run driven by kit buffers. The model agrees with the core on peak-to-peak amplitude within 0.27 to 3.48% over the five corners (model bench, extracted pg_output and pg_bias, schematic pg_delay and pg_edge). Its delay-line parameters now come from pulses fired from the asleep state, like the pulse bench's, and both polarities of the transistor core agree as closely as the model's do. The model's PSD peak at the chosen code is 3.815, 3.675, 3.80, 4.015 and 3.775 GHz at tt, ss_cold, ss_hot, ff_cold and ff_hot.

## Planted faults

Five planted faults check that the sign-off catches slips that a designer could make. Each is a patch in tests/faults/ that the sign-off applies to a copy. The catches are from the sign-off runs of commit 930bcf8 (pg_delay: `signoff run signoff/pg_delay.toml`); the model figures of the delay-stage fault are from the first release.

| Fault | Caught by | Figure with the fault |
|---|---|---|
| Starving cascode of the delay stage drawn 64 um wide instead of 16 um, in the schematic and the layout script | own row stage_code0_short of pg_delay, on the extraction | stage delay of 232 ps at tt; not credited while the row fails on the clean design (open in `signoff/pending`). In the first release the model's PSD peak at tt fell from 3.84 GHz to 2.74 GHz |
| One delay stage placed mirrored in the pg_delay layout | LVS of pg_delay | mismatch |
| Tap-logic pass gate of tap A wired to t3 instead of t2 | own row tap_window_long (edge bench) | longest tap window 222.6 to 258.7 ps against at most 103.5 ps |
| Keeper drain left open in the pg_output layout | LVS of pg_output | mismatch |
| Sequencer's last count 3 instead of 5, so the gate closes with fire high | seq_bench | 520 failed checks |

## What was not run

- ngspice has no periodic noise analysis and its devices are silent in a transient, so no jitter figure is given; jitter was not estimated, not even from .noise.
- pg_edge is not drawn and pg_core is not assembled, so the whole-circuit figures hold pg_edge as a schematic with estimated wire loads and the routes between the blocks as estimated wire loads. pg_delay is drawn, but its extraction is not simulated in the whole circuit yet.
- The SPICE benches simulate the Yosys netlist of the sequencer. The routed netlist adds a tree of clock buffers after the clock gate, buffers on req and port buffers; it was timed but not simulated.
- The path into the clock gate's enable is not timed by the flow, which infers no clock-gating check on an and2 cell. The event and phase benches cover it in SPICE.
- The flow's Liberty corners are at 1.60 V and 1.95 V, since the kit has no views at 1.62 V and 1.98 V.
- The crossings of supply, temperature and parasitics beyond the five corners, the request-phase sweep and the request sweep after busy falls run outside CI (`make crossings`, `make phase`, `make rerequest`); their results are in `doc/crossings.md`. The crossings and the request sweep after busy falls were not rerun with the present benches.
- The spectrum assumes a flat 0 dBi antenna; the tag's dipole was not modelled.

## Plots

Every plot here is written by `make plots RUN=folder LABEL=name`, from the folder of a whole sign-off run (and from `build/spectrum` when `make spectrum` has run), into doc/plots_*.png.

![The drawn pg_output (Magic layout, rendered with KLayout by make plots)](plots_pg_output_layout.png)
