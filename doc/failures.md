# Design failures

Each note gives what was seen, its cause and the fix. Figures are from ngspice runs of the schematic at tt (1.8 V, 27 C) unless a note names another corner.

## Cascode bias pinned near the supply

vcn settled at 1.63 V (code 0) and 1.73 V (code 7) in the bias bench instead of about 1 V. The vcn branch had a diode on a foot device mirrored from vbn, and the foot sank less current (about 8 uA) than the feed pfet sourced, so the feed won and pulled vcn up. The diode now goes to ground and the feed pfet alone sets the branch current.

## Starving current far too small

The first stage source was 4 um against a 5 um base segment, so it sank 7.7 uA at code 0 and 3.5 uA at code 7, where a few hundred uA are needed to discharge mid in tens of picoseconds. The base segment is now 1 um and the stage source 48 um.

## Charge sharing swamped the starved edge

With the input switch next to mid, mid fell from 1.8 V to about 0.55 V within 75 ps at every code, because the cascode and source nodes below the switch idle at ground and fill from mid when the switch closes. The trim then moved the lobes only from 103 ps to 108 ps. With the switch at the foot instead, the source node idled at 0.78 V and had to discharge through the current source first (762 ps from fire to t1). The switch now sits between the cascode and the source device, so the wide source drain idles near its working voltage.

## Stage delay depended on the time since the last pulse

The node between cascode and switch floated between pulses, so a pulse 5 ns after another ran about 7% faster than one after a long rest (lobes of 89 ps against 95 ps at code 0). A minimum pfet now precharges that node while the stage input is low. The trim range grew as well, since the node now discharges through the starving current.

## Cascode gate kicked by the stages

vcn fell from 1.2 V to 0.9 V as each stage switched, through the gate capacitance of the cascodes, so stage 2 and stage 3 ran slower than stage 1 (lobes of 152 ps and 187 ps). A 0.2 pF gate capacitor now holds vcn and vbn has a 0.5 pF one. The feed pfet carries about 150 uA while awake, so that vcn still settles in 3.6 ns after power-down release (bias bench).

## Tap windows lost or stretched in the tap logic

The first cuts formed the lobe windows of each polarity in separate gates and merged them afterwards, so every window had to pass three or four gates before the driver, several of them through hvt pull-ups. Depending on sizing the windows either vanished (24 mVpp output, tap A never fully on) or stretched to about 170 ps against 110 ps tap spacing (PSD peak near 2.9 GHz), and one polarity failed at the short trim codes. Two further causes were found on the way: one buffer inverter drove about 25 um of gate, and an AOI33 shared its pull-up node with the output for one polarity only. The tap logic now steers delay-tap edges by polarity with pass gates before any pulse is formed. Each window is one NAND2 whose on and off edges come through buffer paths with the same number of hvt rising edges, and a pass gate on the true path matches the extra inverter on the complement. At tt the lobes now last 98 ps and 100 ps, the legs never overlap, and the polarity mismatch is 1.2% (pulse bench).

## Hold devices that fought the steering gates

Two minimum nfets pulled the A and C turn-on edges low while arm was low, meant to disable the windows. The windows close on their own once the next delay tap has passed, so the nfets gated nothing. Between arm falling and fire falling (one clock period) they fought the steering pass gates, which held those edges high, and drew about 1.4 pC per event. They are removed: the event charge at tt fell from 10.3 pC to 8.8 pC, with the same two good events (event bench).

## Slow corners out of band

At ss_cold and ss_hot the first circuit's stage delay was 1.5 to 2 times its tt value (199 ps and 146 ps at code 0 against 98 ps), so the PSD peak fell to about 2.0 GHz and 2.5 GHz, below the band, at every code. The bias bench gave 154 uA of starving current at code 0 at ss_cold against 403 uA at tt. Two faults caused it. The trim switches sat between ibias and vbn with only vdd minus vbn (about 0.8 V) of gate drive, so at ss_cold they could not pass the bench current, the ibias node rose far above vbn and only 5.1 of the 10 uA reached the base segment. And vcn came from a diode fed by an hvt pfet, unrelated to the reference, so at 1.62 V it dropped to 1.0 V and left the source device in triode. Most of the stage delay was also unstarved (switch turn-on, hvt restoring pull-up), and that part doubles from tt to ss_cold. The trim switches now sit at the source side of their segments, vcn comes from a replica of the cascode on a replica source (a trimmed copy of the reference), and the stage was reworked as the notes below describe.

## Bench clock ended a run

The per-block asleep bench stopped at 132 ns with a time step too small. The bench clock had a high time of exactly half a period minus one edge, so two breakpoints fell a rounding error apart. The clock of the asleep and event benches now keeps them 40 ps apart.

## Bench buffers could not carry a lobe-wide window

The first output bench fed each tap command as a 95 ps pulse through a kit buf_2. At tt the buffer output dipped only to 0.91 V, so gate_a never fell and the output was 26 mV. A single buffer cannot pass a pulse much shorter than its own rise and fall. The bench now forms each window in a kit nand2_4 from two steps 95 ps apart, as the tap logic does, and B and D pass a nand2_4 too, so every tap sees the same gate delay.

## Layout load on the driver nodes

The first extraction of pg_output gave a 59 ps gate_a edge at tt and a polarity mismatch of 9.3% in the pulse bench, against 38 ps and 0.7% on the schematic. Source and drain metal1 stripes ran side by side over the full finger, the straps were full width, and the vdd_sw bus in metal3 crossed the drivers. Each stripe now carries metal1 only over its own terminal's half, gate bars and spines are narrow, the driver middle node crosses the channel once, and the vdd_sw bus is narrower. The edge came to 50 ps and the mismatch to 4.1% (pulse bench, tt, extracted). The driver itself was sized for 4 fF of wire per gate, where the layout gives about 9 fF on each gate net and 7 fF on each middle node.

## Windows lost in the drivers at the slow corners

With the window formed in pg_edge and passed through the two-stage hvt driver on vdd, 90 ps windows vanished at ss_cold and ss_hot (edge bench, schematic), because at 1.62 V every stage's delay and edge is comparable to the window. Standard-vt drivers on vdd_sw pulled the switched supply down to 1.60 V at tt, past the 10% droop budget, and standard-vt drivers left on vdd would leak about 6 uA at ff_hot. The tap logic now passes only steps, and each window forms in the last stage of its driver, a NAND of the step that turns the tap on and the complement of the step that turns it off. The edge bench gives 86 to 88 ps windows at ss_cold for a 90 ps tap spacing, and 90 to 91 ps at tt (schematic).

## Window spread across the corners in the tap logic

Taking the true and complement of one step, a pass gate against a tristate inside pg_edge, gave a 25 to 30 ps spread of the windows across the corners. Small pol_q buffers let the steering pass gates kick pol_b by 0.15 V, so the two windows differed by 11 ps at ss_cold. Spare role inverters without a load put about 2 ps more on t1 and t3 than on t2, and A/C output stages of another size than the B/D ones spread the windows from 80 to 92 ps. The four paths in pg_edge are now alike, with the one non-inverting element (an always-on pass gate) moved into the driver's input, 8 um and 16 um pol buffers, dummy loads on the spares, equal output stages, and a dummy off input on tap_a and tap_c to match tap_b and tap_d, which each feed two drivers.

## Restoring pull-up that tripped late

The hvt restoring pfet of the delay stage conducted only once mid had fallen close to the bottom of its swing (it needs about 1.2 V of gate drive at ss_cold), which left about 40 ps of unstarved output edge in every stage. A ratioed restoring stage (a 12 um hvt pull-up switched on by a local inverter of the input, against a 4 um pull-down gated by mid) put the trip near an nfet threshold, but its trip moved with temperature. The mid swing then ran from about 0.4 V at ss_hot to 0.8 V at ff_cold, and at ff_cold the cascode, with only 0.56 V of drive from a 1.12 V vcn, passed 7 to 14 uA against the source's 46 uA for about 200 ps. The stage delay at code 7 reached 455 ps at ff_cold and only 104 ps at ss_hot (delay bench, schematic), so no single trim range served both.

## Trim range spent in weak inversion

The first reworked bias moved the starving current by 8.5 times from code 0 to code 7 (375 uA to 44 uA at tt, bias bench), to make up for a stage whose unstarved part was about 50 ps at tt. At code 7 the source then ran in weak inversion, where its current follows temperature and threshold, so the trim steps changed size from corner to corner and the corner spread at code 7 reached 4.4 against the 1.5 budget.

## Slow cascode bias at wake

The first replica feed, a pfet that ran out of headroom near the top of its range, let vcn settle in 13 ns after power-down release. Low-Vt replica cascodes and a 60 uA standard-Vt feed brought the starving current to within 2% in 1.3 ns at tt and 1.8 ns at ss_cold (bias bench, code 0, schematic).

## Delay taps left high after fire fell

With weak reset devices in the delay stage, t2 and t3 were still high 2 ns after fire fell, so the pulse bench's second pulse (fired 2 ns later) could not rise. The reset devices were restored to their earlier sizes. The sequencer leaves a whole clock period between fire falling and the next fire, so only the bench saw this.

## Pulse after a long sleep faster at code 7

At code 7 the first pulse after a long sleep ran about 8% faster than one 20 ns after the last (delay bench, tt). At wake the drains of the replica and sink copies rise and lift vbn by about 6 mV, which recovers with a time constant of about 8 ns, and at code 7 the source ran in weak inversion, where 3 mV is worth about 7% of current. Parking vcn on ground and removing the vbn reservoir did not help.

## Trim segments by length not monotonic

The second reworked bias first made its trim segments longer instead of narrower (L of 2.0 um and 1.0 um against a 0.5/0.5 base). A long device carries more current than W/L predicts, so code 3 ran slower than code 4 (a reference-to-segment current ratio of 2.11 against 2.01 in a hand-run DC deck at tt). The segments are now series stacks of the 0.5/0.5 unit (four, two and one in series for the weights 0.25, 0.5 and 1), which gives ratios of 1, 1.23, 1.47, 1.69 and 2.01 for codes 0 to 4 in the same deck.

## Plain restoring inverter left most of the stage unstarved

With the ratioed restoring stage replaced by a plain CMOS inverter, the stage delay at tt was 75.6 ps at code 0 and 116.9 ps at code 7 (delay bench, schematic), with about 50 ps unstarved. The inverter output crossed half supply only once mid had fallen to 0.25 V at tt and 0.11 V at ss_cold, and about 21 ps passed before mid moved at all, because the precharged node above the switch must first drain below vcn minus a threshold. A 16 um pull-up and a 12 um switch raised the code 7 to code 0 ratio to 1.81, and a low-Vt pull-up did worse (1.56). The restoring delay follows the slope of the mid ramp, so it scales roughly as the inverse square root of the current, and the start delay does not scale at all. The ratio stays below the budget of 2 (see the open items).

## Slow high codes at ff_cold

At ff_cold the stage took 215.5 ps at code 7 (delay bench, schematic) because vcn was only 1.19 V there, so the node above the switch swung about 1.3 V before the cascode opened. A third low-Vt cascode in the replica lifted vcn to 1.31 V, and code 7 came to 159.5 ps.

## Delay line reset too slowly for the pulse bench

After the restoring stage was strengthened, the negative pulse of the pulse bench had the wrong sign at every corner except ff_cold. At ss_cold t3 fell 1.64 ns after fire, while the bench raises arm for the second polarity 1 ns after fire falls. A 4 um reset pfet, a 1 um precharge pfet and a 2 um restoring nfet now bring t3 low in 0.9 to 1.0 ns at ss_cold. The sequencer itself leaves a whole clock period, so only the bench saw this.

## Slow corners choose the fastest code

In the second reworked line the trim moves the stage delay by only 1.43 times from code 0 to code 7 at ss_cold and 1.24 times at ss_hot (delay bench, schematic), so both slow corners choose code 0, with the PSD peak still in band (3.94 and 3.88 GHz, pulse bench). At code 0 the source and cascode have negative headroom at those corners and 73 to 82 ps of the stage is unstarved.

## Second event faster than the first

With the second reworked line the second event of the event bench, 40 ns after the first one's sleep, had lobes 8.9% shorter than the first at tt and 17.2% shorter at ff_hot (PSD peak 3.63 GHz against 4.39 GHz there; event bench, extracted pg_output). At fire vbn was 23 mV higher in the second event at ff_hot. At sleep the hold device parked vcn on vbn and so dumped the charge of the 0.2 pF vcn reservoir, by then near 1.4 V, into vbn, which the 10 uA reference drains only over tens of nanoseconds. vcn is now parked on ground. The lobes of the two events then differ by 0.3% at tt and 0.4% at ff_hot, and the wake time is unchanged (12.4 ns at tt, event bench). The cost is a slower bias wake, since vcn now starts from ground: the starving current reaches 2% of its final value 7.2 to 9.3 ns after bias_en at code 0, against 3.8 to 5.4 ns before and the 6 ns budget (bias bench, every corner, schematic). Doubling the feed pfet to 12 um brought the settling to 3.8 to 4.7 ns, but the feed then outran the replica and pinned vcn at 1.84 V at ff_hot, the fault of the first bias, so it was put back. Fire comes at least 11 ns after bias_en at every request phase, so the first lobe does not see the unsettled current.

## Trim range and corner spread still short after three attempts

Three designs of the delay stage were tried against the plan's budgets of at least 2 for code 7 over code 0 at tt and at most 1.5 for the corner spread at one code (delay bench, schematic core). The first rework, with a ratioed restoring stage and a trim over 8.5 times in current, reached 2.37 at tt but spread 4.4 at code 7 (ff_cold 455 ps against ss_hot 104 ps). The second, with a plain restoring inverter, gave 1.55 at tt (75.6 and 116.9 ps) and, with a 16 um pull-up and a 12 um switch, 1.81. The third, with the stronger reset that the pulse bench needs, gives 1.52 at tt and a spread of 1.58 at code 0 (ss_cold 104.0 ps over ff_hot 65.7 ps) and 1.50 at code 7. The unstarved part of the stage (54 ps at tt, 73 ps at ss_cold) sets both, and the restoring delay follows the slope of the mid ramp, so it shrinks only as the inverse square root of the starving current. The best figures stand in `signoff/pending`. Every corner still has a code whose PSD peaks of both polarities lie in band with the schematic pg_delay (3.69 to 4.30 GHz, pulse bench, sign-off run), although both slow corners sit at code 0 with no faster code left.

## Stale polarity on a request just after busy fell

A negative request 0.05 ns after busy fell, at ss_cold, gave a positive pulse (request sweep after busy falls, whole circuit, extracted pg_output). The register that holds the requested polarity loaded only while busy was low, through a mux whose select was busy itself. busy falls with run, and the mux was still switching when the request edge came, so the register kept the polarity of the last event. The zero-delay RTL bench cannot see this. The enable is now the request flag, which has been low since run rose, and the same sweep gives the negative pulse at every offset from 0.1 ns before to 0.05 ns after busy falls (`make rerequest`).

## Model tap windows too wide

The first model placed each tap's conductance ramp on the half-supply crossing of its gate and fitted the on-resistances by least squares. The amplitude agreed within 1.9 to 4.9% at the five corners (model bench), but the model's PSD peak came out low, 3.53 GHz against 3.94 GHz at ss_cold. The taps conduct only once their gates are near the rail, so in the output block run the half-conductance points lag the gate crossings by 8 to 20 ps and every real window is shorter. The model now has a conduction lag for the pull-ups and one for the pull-downs, measured from the tap currents. Taking the conduction edge from the tap current as well then missed both ways (-6.7% at tt with a 10 to 90% edge, +8.6% at ss_cold with a lower-half edge), because a pull-up's conductance rises fast and then creeps as its gate settles. The edge now comes from the gate (10 to 90% over 0.8), and the pull-up resistance gives the same conductance-time over its half-conductance window, which brings the error to 1.3 to 3.9%. Forward Euler at a 0.5 ps step was 1% off on a leg time constant of about 2 ps, so the model integrates with Heun's method.

## Hand-placed sequencer cells left unpowered

In the first routed flow the clock gate and the busy and bias_en gates had their supply pins open (ODB-0383 at the power grid step), because the flow's supply connection skips instances marked dont_touch. The flow now clears dont_touch on those cells before the grid is built and sets it again afterwards, and the seq_flow bench fails on any open supply pin.

## Sequencer testbench that never reset

The first sequencer testbench declared rst_n low from time zero, so no falling edge reached the flops and every output stayed unknown. rst_n now starts unknown and falls after 250 ps. A run with the planted sequencer slip then hung on a wait for fire to fall, so every wait inside a case has a time-out.

## Pulse bench fired from a state the product never reaches

The first pulse bench held bias_en high and fired the negative pulse 5 ns after the positive one. vcn was still 160 mV above its settled value at the second fire, so the negative pulse ran faster: at ff_hot and code 6 the trim table gave 3.69 GHz positive and 4.18 GHz negative, and the whole circuit's events at that code peaked at 3.52 to 3.55 GHz. The trim table, the chosen codes and the polarity figures described the bench. Each polarity now fires in its own transient from the asleep operating point, with bias_en, arm and fire at the sequencer's shortest interval (pulse bench, schematic delay line and bias, extracted pg_output). The two polarities now agree within 0.13% in PSD peak at tt, ss_cold and ff_hot, and ff_hot chooses code 4 (3.935 and 3.930 GHz) where it chose code 6.

## Wake timed at the fast request phase

The event bench requested 0.8 ns after a clock edge, the runt cutoff that the phase sweep had found at ss_cold. At tt the cutoff lies at 1.296 ns (event bench, bisection on short runs), so that request was taken by the opening runt and the bench timed the fastest wake (12.4 ns) instead of the slowest (15.88 ns at tt). The event bench now finds the cutoff at its own corner and requests 20 ps past it.

## Starving current slow to settle at the fast corners

The drawn pg_bias met its block row (starving current within 2% before the earliest fire) at tt and the slow corners, but took 16.8 ns at ff_cold and 24.0 ns at ff_hot at code 0 (bias_block bench, extracted). When bias_en rises, the sink and replica drains rise from ground and kick vbn up by 2.7 to 5 mV through their gate-drain and channel charge, and vbn recovers through the single reference unit's small transconductance with a time constant of about 30 ns, so the current overshoots by 2.2 to 2.5%. The vbn reservoir grew from 8/8 um to 8/20 um (about 1.2 pF of gate), which cuts the kick about 2.5 times while the recovery stays far slower than a pulse. The settle time is now 6.5 to 10.1 ns over the five corners (bias_block bench, extracted). A reservoir of 24/8 um gave nearly the same (6.6 to 10.1 ns) but made the device row 24 um tall, and a smaller one of 3/8 um made it worse (21.4 ns at ff_hot, schematic).

## Delay stage slowed by its own layout

The drawn pg_delay takes 128.5 ps a stage at code 0 at ss_cold against 102.3 ps on the schematic, and 96.9 against 80.0 ps at tt (delay_block bench). The extraction adds about 7.2 fF on mid, 6.3 fF on upper and 8.4 fF on each tap per stage, of which a bare generator device with no routing already gives about 12 of 22 fF. Trimming the wiring (a thin bar for upper, the switched supply on the vdd rail, narrower tap wires, stubs in place of straps) saved only about 1.5 fF a node. At about 1.2 ps per fF on mid or upper and 0.9 ps per fF on a tap, the layout alone costs about 24 ps at tt. The stage must be sped up by about 20% at ss_cold before its extraction can stand in the whole-circuit benches, and until then they simulate its schematic.

## Speeding up the drawn delay stage cost the trim range

Removing the extracted wiring capacitance of one node class at a time at ss_cold gave 115.8 ps without that of mid, 120.8 ps without that of upper and 110.9 ps without that of the taps, against 128.5 ps with all of it (delay_block bench). At ss_cold the tap starts to rise only once mid is below about 0.5 V, when the cascode, switch and source device all run in triode, so the slow tail of mid sets the restoring edge. An hvt reset pfet changed nothing (128.1 ps). A 2 um reset pfet, a 1 um restoring nfet and a 72 um source in 144 fingers brought the extraction to 104.9 ps at ss_cold and 63.7 ps at ff_hot at code 0, inside the 114 ps row at every corner. The codes then span only 63.2 to 74.3 ps at ff_hot (1.18 times), which at the PSD peak times spacing of 0.377 seen at ff_hot puts every code above 5.0 GHz, so that change was not taken. The stage must gain speed at the slow corners without losing its starved share, which the budgets in `signoff/pending` already ask for. Note that a reset pfet narrower than 4 um must hang from the channel in `layout/pg_delay.tcl`, like the precharge pfet: standing on the rail, its gate bar misses the input spine and lands on vdd, and the first runs of narrow reset devices simulated layouts that did not match their schematics.

## Pulse search slower than the first event

With each polarity fired from the asleep state at the sequencer's shortest interval, the event bench's first event peaked 2.4 to 3.6% above the pulse search at the same code at four corners, against the 2% that the project's own row allows. The pulse deck at tt and code 3, fired 10.3, 16 and 30 ns after bias_en, gives 3.845, 4.005 and 4.015 GHz (tap spacings 99.4/105.3, 96.1/101.2 and 95.9/101.0 ps), so the delay line and its bias are still settling at the earliest fire. vcn is the slow node: 1.407 V at the earliest fire against 1.481 V settled, while vbn (0.855 V) and the restoring supply (1.8 V) have settled. At code 0 the stage delay is set by the tail of the mid fall, when the cascode and the stack below it run in triode, so a low vcn slows the stage. The block row of pg_bias holds the starving current with the probe's drain at vdd/2, where the cascode is saturated and vcn hardly matters, so it did not see this. No fix is in yet, and the row stands in `signoff/pending`.
