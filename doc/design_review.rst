Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, its locked limits and the plan (rows R1 to R6). A second
reading of the plan added case S1. A review of the first circuit and of the
revised delay line added rows D1 to D6, and a review of the first release
and of the plan for the second added rows E1 to E7, and a reading of
the datasheet added row E8. Each row gives the failing case, its
severity, the fix that the design carries and the test or run that covers it.
A row whose covering run is not built yet says so, and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - Taps A and C of about 32 um pfet_01v8 leak about 2.8 uA each at ff,
       1.98 V, 105 C, so the pair alone breaks the 3 uA standby limit.
     - blocker
     - The tap sources sit on vdd_sw behind a pfet_01v8_hvt header that
       conducts only while bias_en is high. Every other pfet that is off while
       asleep is pfet_01v8_hvt.
     - ``event.standby_ua`` at ff_hot, from a transient with the clock
       running (0.220 uA, sign-off run), and the asleep bench, which gives
       the supply current of each block asleep at ff_hot (87.6 nA in all, of
       which 55.8 nA in the extracted pg_output). Both are listed in the
       README.
   * - R2
     - A request just after a clock edge, whose runt the synchronizer misses,
       reaches its first lobe about 21.8 ns after req at ss_cold when bias_en
       waits for the synchronizer and fire comes at edge 4.
     - major
     - bias_en and busy follow the captured request at once, arm rises at
       edge 2 and fire at edge 3. wake_ns is timed from req.
     - ``event.wake_ns`` with the request at the slowest phase, 0.8 ns after
       a clock rising edge, found by the phase bench at ss_cold (see D1):
       17.14 ns at ss_cold. The sequencer testbench (``seq_tb``, RTL with
       the pulse model) sweeps the request phase over one clock period in
       0.25 ns steps and gives at most 15.95 ns from req to fire, for a
       request just after busy falls while the gate is still open.
   * - R3
     - A reference grounded while asleep recharges 0.25 pF of pin from 10 uA
       and wakes in about 21 ns at ss_cold, so the first pulse is too slow.
     - major
     - The reference diode, its trim segments and vbn stay biased by the bench
       current while asleep. Power-down grounds only vcn and cuts the
       replica and its feed.
     - ``bias.vcn_settle_ns_code0``, ``bias.vcn_settle_ns_code7`` and
       ``bias.starve_settle_ns_code0`` and ``_code7`` (0.25 pF on the ibias
       source), and ``event.wake_ns`` with the same pin load. The starving
       current settles in 8.4 ns at tt and 9.3 ns at ss_cold at code 0, past
       the 6 ns budget (bias bench, schematic), while the first pulse still
       comes at least 12.2 ns after the request (phase sweep, ss_cold).
   * - R4
     - Requests 3 ns apart with opposite polarity: the second one overwrites
       the captured pol, so the one pulse fired has the wrong polarity.
     - major
     - Rising edges of req while busy is high are ignored. The req-clocked
       registers load only while busy is low, and pol_q is loaded once at
       edge 1 on the gated clock.
     - The event bench sends the busy request with the opposite polarity
       before pol_q loads (``event.ignored_requests``, ``event.good_events``).
       The sequencer testbench (``seq_tb.failures`` = 0 in 3033 checks)
       runs a request at every edge of the event and at the edge where the
       gate closes, two requests 2 ns apart, a 0.3 ns request, pol flipped
       while arm is high and 200 random requests from a fixed seed, and
       checks that each accepted request gives exactly one pulse of its own
       polarity from the model. ``make rerequest`` requests the other
       polarity from 0.1 ns before to 2 ns after busy falls, on the whole
       circuit at ss_cold and ff_cold; it found the held polarity stale just
       after busy fell (``doc/failures.md``), and after the fix gives the
       requested polarity at every offset.
   * - R5
     - From the tap table, t1, t2 and t3 drive 2, 5 and 3 gate inputs, so
       lobe 1 and lobe 2 differ by 10 to 30 ps.
     - minor
     - t1, t2 and t3 enter pg_edge through equal buffers with equal fan-out,
       and stage 3 drives a dummy stage, so each stage sees the same load.
     - ``pulse.lobe1_ps``, ``pulse.lobe2_ps`` and ``pulse.lobe_skew_pct`` at
       every corner, and the delay bench's tap spacings with pg_edge and
       pg_output as load. At tt the lobes are 101.8 ps and 106.9 ps (pulse
       bench), and the spacings t2 - t1 and t3 - t2 are 76.0 ps and 80.3 ps
       at code 0 (delay bench).
   * - R6
     - With equal gate depth the pull-up and pull-down of a leg overlap for
       about 15 ps at the hand-over, which contradicts break-before-make.
     - minor
     - An overlap of at most 20 ps on each leg is allowed and measured.
     - ``pulse.leg_overlap_ps`` and ``pulse.leg_overlap_all_codes_ps`` from
       the tap gate waveforms at every corner, and ``edge.leg_overlap_ps``,
       held by the project's own row ``leg_overlap`` (within 20 ps either
       way). The edge bench gives -2.3 to 0.6 ps over the five corners
       (sign-off run), and the pulse bench at most 1.8 ps over all codes.
   * - S1
     - While asleep, req rises with pol = 0, falls 1 ns later and rises again
       at 3 ns with pol = 1. The second edge must be ignored, but a pol
       register clocked by req takes the new value before pol_q loads, so a
       negative pulse is sent.
     - major
     - The captured pol can change only while busy is low.
     - The event bench sends exactly this sequence, and ``event.good_events``
       counts the first pulse only if it is positive. At tt it gives
       ``good_events = 2`` and ``ignored_requests = 1``.
   * - D1
     - The event bench requested just after a rising clock edge, where the
       opening runt of the clock gate reaches the synchronizer, so the wake
       time at the slow request phase was never measured.
     - major
     - The event bench places its first accepted request at the slowest
       phase, found by a sweep of the request time over one clock period at
       ss_cold (``make phase``). The margin against the 20 ns limit was
       large enough that the sequence was not shortened.
     - ``event.wake_ns`` at every corner at that phase, and the phase sweep
       recorded in ``doc/crossings.md``. The sweep at ss_cold gives 13.2 to 14.3 ns
       from req to the first lobe peak for requests up to 0.78 ns after a
       clock rising edge, whose opening runt the synchronizer takes, and
       17.14 ns at 0.8 ns, where the first capture is missed, so the event
       bench requests at 0.8 ns. ``event.wake_ns`` there is 12.40 ns at tt,
       17.14 ns at ss_cold, 12.92 ns at ss_hot, 12.20 ns at ff_cold and
       12.24 ns at ff_hot (sign-off run). ``seq_tb.worst_req_to_fire_ns``
       is 15.95 ns over its phase sweep and random requests; the RTL has no
       gate delays, so it cannot show the missed runt. A request from 0.1 ns before
       to 2 ns after busy falls reaches its first lobe peak 14.6 to 16.7 ns
       after req at ss_cold (``make rerequest``).
   * - D2
     - Charge shared from the idle stack nodes into mid at switch closure
       replaced the starved ramp, so the trim moved the stage delay by only
       17%.
     - blocker
     - The switch sits between the cascode and the source device, a precharge
       pfet holds the node above the switch at its working voltage, and mid
       carries added capacitance so that the shared charge is a small part of
       what mid loses to the trip point.
     - ``delay.shared_pct_code0`` and ``_code7``, ``delay.stage_ps_code0``
       and ``_code7`` and ``delay.starved_share_pct_code0`` and ``_code7``.
       The shared charge is 0 to 5.3% of the charge that
       mid loses to the trip point at code 0 and 0 to 14.6% at code 7 over
       the five corners (delay bench, schematic core). The starved ramp is
       still only 19 to 52% of the stage at code 0 (see D4).
   * - D3
     - A current-density rule of 20 uA/um on the switch and cascode made their
       drain and gate capacitance larger than the ramp budget allows.
     - major
     - The cascode runs at a higher density with its drain counted in the mid
       capacitance, and the switch is sized for a small triode drop at
       ss_cold, with its gate counted as load on the stage before.
     - ``bias.source_headroom_mv_code0``, ``bias.cascode_headroom_mv_code0``
       and ``bias.switch_drop_mv_code0`` at ss_cold, and the delay bench's
       stage delays. At ss_cold the switch drops 62 mV at code 0, about
       twice its budget, and the source and cascode have negative headroom
       at code 0 (-73 mV and -144 mV) at the end of the ramp. Both stand in
       ``signoff/pending`` as budgets still missed.
   * - D4
     - The starved ramp does not compensate the gate delays over supply, so
       the corner spread follows the unstarved part of the stage.
     - major
     - The claim was removed from the plan. The restoring stage is a plain
       CMOS inverter, so the unstarved part is a few picoseconds at tt and
       the ramp dominates at every code in use.
     - The delay bench at every corner at codes 0 and 7, and the pulse
       bench's chosen codes at every corner. The stage delay at codes 0 and 7 is 78 and 118 ps
       at tt, 104 and 149 ps at ss_cold, 101 and 125 ps at ss_hot, 79 and
       158 ps at ff_cold and 66 and 105 ps at ff_hot (delay bench). The
       spread at code 0 is 1.58, over the 1.5 budget, and the starved share
       at tt is 31% at code 0, under the 75% budget; both stand in
       ``signoff/pending``. The pulse bench still finds a code at every
       corner whose PSD peaks of both polarities lie in 3.69 to 4.30 GHz.
   * - D5
     - A cascode bias kept alive while asleep has no supply that fits the
       standby budget.
     - major
     - The replica cascode and its feed are powered down with bias_en, and
       wake within the 6 ns budget.
     - ``bias.starve_settle_ns_code0`` and ``_code7`` at every corner, and
       ``event.standby_ua`` at ff_hot. The starving current settles to 2% in 7.2 to
       9.3 ns at code 0 and 4.5 to 5.8 ns at code 7, over the 6 ns budget at
       code 0, because vcn now rests on ground while asleep (see D6); this
       stands in ``signoff/pending``. Fire comes at least 12.2 ns after the
       request at ss_cold (phase sweep). ``event.standby_ua`` at ff_hot is
       0.220 uA.
   * - D6
     - A stack node that floats or creeps while asleep makes the first pulse
       after a long sleep differ from one soon after another, so the trim
       search, which starts from an operating point, picks a code for the
       wrong state.
     - major
     - Every internal node of the stack has a defined idle voltage from a
       device that the stage input drives.
     - ``event.lobe_first_ps``, ``event.lobe_second_ps`` and
       ``event.lobe_shift_pct`` (also ``psd_first_ghz``, ``psd_second_ghz``
       and ``psd_shift_pct``) at every corner, and
       ``delay.sleep_shift_pct``. The stack nodes were given idle voltages, and the
       delay bench's shift after a 10 us sleep is within 3.7% at every
       corner. The event bench still showed the second event 17% faster at
       ff_hot, because parking vcn on vbn dumped the vcn reservoir into vbn
       at sleep; vcn now rests on ground. The lobe shift is 0.07 to 0.45%
       over the five corners (sign-off run), held by the project's own row
       ``sleep_lobe_shift`` (within 5%).
   * - E1
     - The pulse bench fired the negative pulse 5 ns after the positive one
       with bias_en high, while vcn was still 160 mV above its settled
       value, so the negative column of the trim table, the chosen code at
       ff_hot, the polarity PSD difference and the mismatch rows described
       the bench. At ff_hot and code 6 a second positive pulse peaked at
       4.19 GHz against 3.695 GHz for the first.
     - major
     - Each polarity fires in its own transient from the asleep operating
       point, with bias_en, arm and fire at the sequencer's shortest
       interval (fire 10.3 ns after bias_en, at the latest runt cutoff).
     - ``pulse.psd_positive_ghz``, ``pulse.psd_negative_ghz`` and
       ``pulse.polarity_psd_pct`` at every corner; the polarities now
       agree within 0.2% at every code and corner (sign-off run of commit
       930bcf8). The project's own row ``search_event_psd`` holds the event
       bench's first event within 2% of its own search at the chosen code
       (``event.psd_search_shift_pct``). It is missed at tt, ss_cold and
       ff_hot (2.7 to 3.6%), because the first event fires about 16 ns after
       bias_en and the search 10.3 ns, and stands in ``signoff/pending``.
   * - E2
     - The event bench requested 0.8 ns after a clock edge, which the
       opening runt still takes at tt, ss_hot, ff_cold and ff_hot, so their
       wake figures were the fast phase.
     - major
     - The event bench finds the runt cutoff at its own corner by bisection
       on short runs that are judged after the synchronizer has had most of
       a clock period to resolve, and requests 20 ps past it.
     - ``event.wake_ns`` with ``event.request_after_cutoff_ps`` at every
       corner, and ``make phase`` at all five corners outside CI (cutoffs
       0.798 to 1.455 ns, slowest wake 17.12 ns at ss_cold; see
       ``doc/crossings.md``).
   * - E3
     - The doublet's third lobe cannot form with the drivers as built,
       because the pull-down of the leg that pulses twice stays a step.
     - major
     - The pull-down of that leg gets the command arm·(t2·¬t3 + t4).
     - Not built yet: the segmented taps stand in ``signoff/pending``.
   * - E4
     - Equal tap segments put the half-power pulse at 183 to 200 mVpp at
       ss_cold.
     - major
     - The pull-ups split 60/40, and the low-power step uses the 60%
       segment.
     - Not built yet: the segmented taps stand in ``signoff/pending``.
   * - E5
     - A core listed as one drawn cell loses its DRC and LVS in the models
       configuration, its per-block charge in a flat extraction, and its
       circuit faults, whose schematic patches then change only LVS.
     - major
     - Each drawn block has its own analog configuration. The whole-circuit
       decks feed every block from its own supply source, and each circuit
       fault patches the schematic and the layout script together.
     - ``signoff run signoff/pg_delay.toml`` and ``signoff/pg_bias.toml``
       (DRC, LVS, the block row; the delay-stage fault patches
       ``xschem/pg_delay_stage.sch`` and ``layout/pg_delay.tcl``, and a
       mirrored stage is caught by LVS). The event bench prints the charge
       of each block beside the single-supply charge (``event.charge_*_pc``,
       ``event.charge_blocks_pc``, ``event.event_charge_pc``). pg_core is
       not assembled yet and stands in ``signoff/pending``.
   * - E6
     - Firing each polarity from the asleep state lengthens each pulse
       transient, and with extraction the benches would pass 60 minutes of
       CI.
     - major
     - The pulse transients cap the step at 5 ps (4.7 times faster than
       1 ps, output within 0.3%), the mismatch samples fire only the codes
       around their predicted one, and the event and model benches predict
       their code from one run of the delay line at every code and confirm
       it with the codes either side.
     - The CI run's time on a fresh clone, and each bench's CPU time per
       corner in the README.
   * - E7
     - The energy goal of 8 pC did not follow from the measured charge
       split, since the taps can pass only about 1 pC into the loads.
     - budget
     - The charge is measured per block first; the goal is at most 10 pC at
       tt at full power after the segmented taps.
     - ``event.charge_*_pc`` at tt (13.1 pC in all: sequencer 2.0, pg_bias
       2.0, pg_delay 1.0, pg_edge 3.2, pg_output 4.9 pC, event bench,
       extracted pg_output and pg_bias, sign-off run of commit 930bcf8). The per-block budgets belong to the segmented taps
       and stand in ``signoff/pending``.
   * - E8
     - A request soon after power-up, while the bias input still charges
       vbn, gives no pulse.
     - major
     - The datasheet states a 1 us wait after power-up and after ibias
       first flows.
     - No run; the wait follows from vbn's capacitance.
