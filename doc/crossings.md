# Crossings and request phase

The locked corners pair slow transistors with the low supply and fast ones with the high supply. The specification's ranges also allow the crossings below, which run outside CI because they add no row of their own. They are defined in `benches/crossing_corners.toml`, and `make crossings` runs each block's shortest bench at every one of them. The low_rc and high_rc crossings swap the resistor and capacitor corners of ss_cold and ff_hot.

| Crossing | Transistors | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 V | -40 C | high |
| ff_hot_1v62 | ff | 1.62 V | 105 C | low |
| tt_1v62 | tt | 1.62 V | 27 C | typical |
| tt_1v98 | tt | 1.98 V | 27 C | typical |
| tt_cold | tt | 1.8 V | -40 C | typical |
| tt_hot | tt | 1.8 V | 105 C | typical |
| ss_cold_low_rc | ss | 1.62 V | -40 C | low |
| ff_hot_high_rc | ff | 1.98 V | 105 C | high |

## Whole circuit and core blocks

These figures come from `signoff sim benches/crossings.toml bias delay edge pulse event --corner CROSSINGS --samples 0`, the core part of `make crossings`, on the first release. pg_output is its extracted netlist, and the rest of the core is schematic. That release's pulse bench fired both polarities in one transient with bias_en high, and its event bench requested 0.8 ns after a clock edge, so the negative PSD peaks and the wake below are those of the old bench states. The crossings were not rerun with the present benches. Every row of the specification that these benches feed was met at every crossing, as were the project's own rows, with the schematic pg_delay; with the drawn one the PSD peak at ss_cold_low_rc falls below 3.1 GHz, as at ss_cold (not run: that crossing's delay line has the transistors, supply and temperature of ss_cold).

| Crossing | Trim code | Output | PSD peak, positive / negative | Valid events | Wake | Average current | Standby |
|---|---|---|---|---|---|---|---|
| ss_cold_1v98 | 4 | 658.9 mVpp | 3.74 / 4.00 GHz | 2 | 12.40 ns | 1.27 uA | 0.003 uA |
| ff_hot_1v62 | 4 | 529.8 mVpp | 3.83 / 3.96 GHz | 2 | 12.55 ns | 1.46 uA | 0.163 uA |
| tt_1v62 | 2 | 454.4 mVpp | 3.95 / 4.04 GHz | 2 | 12.68 ns | 1.13 uA | 0.004 uA |
| tt_1v98 | 5 | 755.9 mVpp | 3.66 / 4.08 GHz | 2 | 12.24 ns | 1.45 uA | 0.007 uA |
| tt_cold | 3 | 581.7 mVpp | 3.74 / 4.02 GHz | 2 | 12.42 ns | 1.16 uA | 0.003 uA |
| tt_hot | 6 | 619.7 mVpp | 3.80 / 3.94 GHz | 2 | 12.39 ns | 1.46 uA | 0.059 uA |
| ss_cold_low_rc | 0 | 362.3 mVpp | 3.92 / 4.00 GHz | 2 | 17.15 ns | 1.00 uA | 0.003 uA |
| ff_hot_high_rc | 6 | 819.7 mVpp | 3.69 / 4.20 GHz | 2 | 12.24 ns | 1.94 uA | 0.211 uA |

The block benches at the same crossings give:

| Crossing | Stage delay, code 0 / 7 | Starving current settled to 2%, code 0 / 7 | Tap windows (edge bench) |
|---|---|---|---|
| ss_cold_1v98 | 77.0 / 121.7 ps | 8.1 / 5.4 ns | 90.3 to 91.6 ps |
| ff_hot_1v62 | 79.6 / 110.9 ps | 8.3 / 4.7 ns | 93.9 to 96.0 ps |
| tt_1v62 | 90.6 / 129.7 ps | 8.9 / 5.3 ns | 88.9 to 90.1 ps |
| tt_1v98 | 71.7 / 115.2 ps | 7.9 / 5.0 ns | 91.2 to 92.4 ps |
| tt_cold | 82.5 / 138.4 ps | 8.5 / 5.4 ns | 90.1 to 91.4 ps |
| tt_hot | 76.3 / 104.7 ps | 8.0 / 4.8 ns | 90.9 to 92.0 ps |
| ss_cold_low_rc | 104.7 / 149.1 ps | 9.3 / 5.8 ns | 85.7 to 87.3 ps |
| ff_hot_high_rc | 65.3 / 104.7 ps | 7.4 / 4.5 ns | 94.8 to 96.4 ps |

The starving current misses its 6 ns settling budget at code 0 at every crossing, as it does at the locked corners (see `signoff/pending`). The first lobe still has the settled current, since fire comes at least 12.2 ns after the request.

## Output stage

These figures come from `signoff sim benches/crossings_output.toml output --corner CROSSINGS`, the second part of `make crossings`, on the extracted pg_output driven by the output bench's kit buffers. Row output_pp was met at every crossing.

| Crossing | Output | Tap A and C windows | Gate edge | Switched supply droop |
|---|---|---|---|---|
| ss_cold_1v98 | 658.9 mVpp | 94.7 / 94.9 ps | 29.0 ps | 6.8 % |
| ff_hot_1v62 | 537.4 mVpp | 98.0 / 98.3 ps | 40.6 ps | 9.3 % |
| tt_1v62 | 460.7 mVpp | 92.9 / 93.1 ps | 36.5 ps | 6.2 % |
| tt_1v98 | 756.1 mVpp | 95.2 / 95.4 ps | 28.3 ps | 8.7 % |
| tt_cold | 582.5 mVpp | 94.5 / 94.7 ps | 29.8 ps | 7.1 % |
| tt_hot | 619.7 mVpp | 94.4 / 94.7 ps | 35.1 ps | 8.1 % |
| ss_cold_low_rc | 361.5 mVpp | 90.3 / 90.3 ps | 43.2 ps | 4.5 % |
| ff_hot_high_rc | 829.9 mVpp | 98.6 / 98.9 ps | 32.7 ps | 10.0 % |

The switched supply droops by 9.97% at ff_hot_high_rc during the pulse, at the edge of the 10% budget of the plan.

## Request phase

A request that comes shortly after a rising clock edge reaches the synchronizer through the opening runt of the clock gate. A request later than the runt cutoff is missed by that edge and waits a whole clock period more, so the wake is slowest for a request just past the cutoff.

`phase.runt_cutoff` finds the cutoff at a corner by bisecting the request time between 0.2 and 1.9 ns after a rising edge of the bench clock at its source. Each short run of the whole circuit requests 10 ns into the run, 4 ns after reset, and stops 3 ns after the next clock edge. There run is high if the runt took the request, and low with sync high if the runt missed it. Any other state fails the search. Judging one gated edge after the runt gives a metastable sync most of a clock period to resolve. Eleven runs give the cutoff to within 3.3 ps, and `phase.request_phase` puts the event bench's first request 20 ps after it.

The short runs must keep the time step of the event deck (10 ps). With the step capped at 50 ps instead, the flag and gate-enable edges moved by 10 to 30 ps and the cutoff at tt came 40 ps earlier, more than the 20 ps offset.

You can run the search and the sweep at all five corners with `make phase`, which runs `signoff sim signoff/squelchtap.toml phase --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3`. At each corner the phase bench chooses its trim code, finds the cutoff, and then runs whole events at its chosen code with the request 0, 0.5, 1.0 up to 3.5 ns after the edge and at both ends of the cutoff bracket, at the event bench's own clock edge. The figures below come from the run of `make phase` on commit 9e48758, whose trim search still fired both polarities in one transient with bias_en high, so its codes at tt and ff_hot are those of the old pulse bench (the present one chooses 3 and 4 there). The cutoff does not depend on the code, since it is set by the sequencer and the clock gate. pg_output was simulated as its extracted netlist, pg_bias, pg_delay and pg_edge as schematics with estimated wire loads, and the sequencer as its synthesized netlist. The wake runs from req crossing vdd/2 to the first lobe peak.

| Corner | Trim code | Runt cutoff | Wake at the slow phase | Fastest wake | Event bench request |
|---|---|---|---|---|---|
| tt | 4 | 1.296 ns | 15.88 ns | 11.91 ns | 1.316 ns |
| ss_cold | 0 | 0.798 ns | 17.12 ns | 13.15 ns | 0.818 ns |
| ss_hot | 0 | 0.927 ns | 16.77 ns | 12.80 ns | 0.947 ns |
| ff_cold | 2 | 1.455 ns | 15.52 ns | 11.55 ns | 1.475 ns |
| ff_hot | 6 | 1.425 ns | 15.58 ns | 11.62 ns | 1.445 ns |

The cutoff is the earliest request time that the search found to miss the runt, and the event bench request is the cutoff plus 20 ps. At every corner the slowest wake of the sweep is the one at the event bench request, and the fastest is the last request that the runt still took, 3.96 to 3.97 ns earlier. So the short runs and the whole events agree on the cutoff. The slowest wake is 17.12 ns at ss_cold, 2.88 ns inside the specification's 20 ns limit. Every pulse had the requested sign (`phase.wrong_sign_pulses` = 0 at every corner).

The cutoff comes later at the fast corners, because the request flag and the gate enable switch sooner while the clock's high time stays the same. A request 0.8 ns after the edge, where the event bench used to request, is still taken by the runt at tt, ss_hot, ff_cold and ff_hot, and lies 2 ps past the cutoff at ss_cold.

The search took 194 to 237 s of CPU per corner in this run, with 11 short runs of 13 to 29 s each and three corners running at once. The whole run took 33 minutes.

## Request just after busy falls

`make rerequest` sends a positive request 0.8 ns after a clock edge (the slow phase at ss_cold, the fast one at ff_cold) and then a negative one from 0.1 ns before to 2 ns after busy falls, at ss_cold and ff_cold (whole circuit, extracted pg_output, schematic core, synthesized sequencer). Every second request gave one negative pulse, and none was lost. The first lobe peak came 14.60 to 16.70 ns after req at ss_cold and 14.41 to 16.51 ns at ff_cold, the latest for the earliest request. Before the held polarity was enabled by the request flag, the request 0.05 ns after busy fell gave a positive pulse at ss_cold (see `doc/failures.md`).
