# Design failures

Each note gives what was seen, its cause and the fix. Figures are from ngspice runs of the schematic at tt (1.8 V, 27 C) unless a note says otherwise.

## Cascode bias pinned near the supply

vcn settled at 1.63 V (code 0) and 1.73 V (code 7) in the bias bench instead of about 1 V. The vcn branch had a diode on a foot device mirrored from vbn, and the foot sank less current (about 8 uA) than the feed pfet sourced, so the feed won and pulled vcn up. The diode now goes to ground and the feed pfet alone sets the branch current.

## Starving current far too small

The first stage source was 4 um against a 5 um base segment, so it sank 7.7 uA at code 0 and 3.5 uA at code 7, where about 100 uA was needed. The base segment shrank to 1.75 um and the stage source grew to 28 um (16 times).

## Charge sharing swamped the starved edge

With the input switch next to mid, mid fell from 1.8 V to about 0.55 V within 75 ps at every code, because the cascode and source nodes below the switch idle at ground and fill from mid when the switch closes. The trim then moved the lobes only from 103 ps to 108 ps. Putting the switch at the foot instead left the source node idling at 0.78 V, which had to discharge through the current source first (762 ps from fire to t1). The switch now sits between the cascode and the source device, so the wide source drain idles near its working voltage and only a small node moves.

## Cascode gate kicked by the stages

vcn fell from 1.2 V to 0.9 V as each stage switched, through the gate capacitance of the cascodes, so stage 2 and stage 3 ran slower than stage 1 (lobes of 152 ps and 187 ps). A 0.3 pF gate capacitor holds vcn, and the feed pfet grew to about 100 uA so that vcn still wakes quickly. vbn got a 0.5 pF reservoir for the same reason. The vcn settling time rose to 6.9 ns, past the 6 ns that the plan allows, while the starving current itself settles within 5 ns (bias bench, tt).

## First lobe lost in the tap logic

The pulse was 24 mV instead of about 500 mV because tap A never turned fully on. Its window (t1 true and t2 false) was formed from signals one inverter apart, and the first inverter on each tap drove about 25 um of gate, so the window closed before the AOI gate had pulled its output down. A single AOI33 per tap also shared its pull-up node with the output for one polarity, which delayed one lobe by about 70 ps. The tap logic now uses one NAND3 window per polarity, a NAND2 and an inverter, with the loads spread over a two-inverter buffer on each delay tap.

## PSD peak at the low edge of the band

The delay line runs slower than planned. Each stage has about 90 ps of fixed delay, because the hvt pfet of the restoring inverter trips only when mid has fallen to about 0.5 V, so the trim moves the stage delay only from about 129 ps (code 0) to 157 ps (code 7). At tt the PSD peak is 3.31 GHz at code 0, the fastest code, against the specification's band of 3.1 to 5.0 GHz, and the slow corners fall below the band. This is open and stands in signoff/pending.

## Tap windows too narrow for the logic

The first-lobe tap of one polarity failed at the shorter trim codes, where the window of about 100 ps is too short for the hvt pull-up of the NAND2 that merges the two polarity windows. At tt codes 0 to 2 give no negative pulse and the trim search leaves them out (pulse bench, `unusable_codes = 3`), and at ff_hot the event pulses are 28 mVpp (event bench). An always-on pass gate now delays the complement of each delay tap by about one inverter, so each window lasts about one stage. This is open: the window logic needs fewer hvt pull-ups on its turn-on edges.

## Leg overlap past the plan

The pull-up and pull-down of a leg overlap for 36 ps at the chosen code and 43 ps over all codes at tt (pulse bench), against the 20 ps that the plan allows. The A and C turn-off path through the NAND3 and NAND2 is slower than the B and D turn-on path through the two NOR gates. This is open.

## Bench clock ended a run

The per-block asleep bench stopped at 132 ns with a time step too small. The bench clock had a high time of exactly half a period minus one edge, so two breakpoints fell a rounding error apart. The clock of the asleep and event benches now keeps them 40 ps apart.
