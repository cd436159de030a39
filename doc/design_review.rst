Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification, its locked limits and the plan. A second reading of the plan
added case S1. Each row gives the failing case, its severity, the fix that the
design carries and the test or run that covers it. A row whose covering run is
not built yet says so, and stands in ``signoff/pending``.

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
       running (0.082 uA), and the asleep bench, which gives the supply
       current of each block asleep at ff_hot (24 nA in all). Both are listed
       in the README.
   * - R2
     - A request just after a clock edge, whose runt the synchronizer misses,
       reaches its first lobe about 21.8 ns after req at ss_cold when bias_en
       waits for the synchronizer and fire comes at edge 4.
     - major
     - bias_en and busy follow the captured request at once, arm rises at
       edge 2 and fire at edge 3. wake_ns is timed from req.
     - ``event.wake_ns`` with the request 0.1 ns after a clock rising edge.
       The sweep of the request phase over one clock period in the sequencer
       testbench is not built yet.
   * - R3
     - A reference grounded while asleep recharges 0.25 pF of pin from 10 uA
       and wakes in about 21 ns at ss_cold, so the first pulse is too slow.
     - major
     - The reference diode, its trim segments and vbn stay biased by the bench
       current while asleep. Power-down grounds only vcn.
     - ``bias.vcn_settle_ns_code0``, ``bias.vcn_settle_ns_code7`` and
       ``bias.starve_settle_ns_code0`` and ``_code7`` (0.25 pF on the ibias
       source), and ``event.wake_ns`` with the same pin load. vcn settles in
       3.6 ns at tt, 4.9 ns at ss_cold and 3.0 ns at ff_hot. The starving
       current settles in 6.3 ns at ss_cold at code 0, past 6 ns, while the
       first pulse still comes 12 ns after power-down release.
   * - R4
     - Requests 3 ns apart with opposite polarity: the second one overwrites
       the captured pol, so the one pulse fired has the wrong polarity.
     - major
     - Rising edges of req while busy is high are ignored. The req-clocked
       registers load only while busy is low, and pol_q is loaded once at
       edge 1 on the gated clock.
     - The event bench sends the busy request with the opposite polarity
       before pol_q loads (``event.ignored_requests``, ``event.good_events``).
       The sequencer testbench cases are not built yet.
   * - R5
     - From the tap table, t1, t2 and t3 drive 2, 5 and 3 gate inputs, so
       lobe 1 and lobe 2 differ by 10 to 30 ps.
     - minor
     - t1, t2 and t3 enter pg_edge through equal buffers with equal fan-out,
       and stage 3 drives a dummy stage, so each stage sees the same load.
     - ``pulse.lobe1_ps``, ``pulse.lobe2_ps`` and ``pulse.lobe_skew_pct`` at
       every corner. At tt the lobes are 101 ps and 103 ps. The pg_delay
       block bench is not built yet.
   * - R6
     - With equal gate depth the pull-up and pull-down of a leg overlap for
       about 15 ps at the hand-over, which contradicts break-before-make.
     - minor
     - An overlap of at most 20 ps on each leg is allowed and measured.
     - ``pulse.leg_overlap_ps`` and ``pulse.leg_overlap_all_codes_ps`` from
       the tap gate waveforms at every corner. At tt both are 0 ps, because
       the NOR2 that turns a pull-down on, with its hvt pull-ups in series,
       switches later than the NAND2 that turns the pull-up off.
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
