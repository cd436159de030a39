// Sequencer testbench around the pulse model

`timescale 1ps / 1fs

module seq_tb #(
    // Model parameters, set with -P by benches/seq_tb.py
    parameter real FIRE_TO_T1_PS = 0.0,
    parameter real SPACING1_PS   = 0.0,
    parameter real SPACING2_PS   = 0.0,
    parameter real RESET_PS      = 0.0,
    parameter real TAP_PS        = 0.0,
    parameter real UP_LAG_PS     = 0.0,
    parameter real DOWN_LAG_PS   = 0.0,
    parameter real EDGE_PS       = 0.0,
    parameter real SUPPLY_V      = 0.0,
    parameter real HEADER_OHM    = 0.0,
    parameter real RESERVE_F     = 0.0,
    parameter real PULL_UP_OHM   = 0.0,
    parameter real PULL_DOWN_OHM = 0.0,
    parameter real KEEPER_OHM    = 0.0,
    parameter real LEG_F         = 0.0,
    parameter real COUPLING_F    = 0.0,
    parameter real OUTPUT_F      = 0.0,

    // Random requests
    parameter int  SEED            = 20511,
    parameter int  RANDOM_REQUESTS = 200
);

    // Clock and port timing
    localparam real CLOCK_PS      = 4000.0;
    localparam real POL_SETUP_PS  = 1000.0;
    localparam real BUSY_RISE_PS  = 1000.0;
    localparam real BUSY_LIMIT_PS = 8 * CLOCK_PS;

    // Case timing
    localparam real RESET_LOW_PS      = 10000.0;
    localparam real SLEEP_PS          = 12000.0;
    localparam real REQUEST_PS        = 1500.0;
    localparam real SHORT_REQUEST_PS  = 300.0;
    localparam real PAIR_WIDTH_PS     = 1000.0;
    localparam real PAIR_GAP_PS       = 2000.0;
    localparam real S1_GAP_PS         = 3000.0;
    localparam real PHASE_STEP_PS     = 250.0;
    localparam int  PHASES            = 16;
    localparam real ARM_FLIP_PS       = 1000.0;
    localparam real EDGE_MARGIN_PS    = 50.0;

    // Requests start off the clock edges, so that no request shares a time
    // step with an edge and the order of the two is never a simulator choice.
    localparam real FAST_PHASE_PS = 100.0;
    localparam real SLOW_PHASE_PS = 2100.0;
    localparam real RANDOM_GRID_PS = 10.0;
    localparam real RANDOM_SKEW_PS = 5.0;

    // Random spacing and width, in grid steps
    localparam int  CLOSE_SHARE_PCT   = 70;
    localparam int  CLOSE_SPACING_MIN = 200;
    localparam int  CLOSE_SPACING_MAX = 1200;
    localparam int  FAR_SPACING_MIN   = 3000;
    localparam int  FAR_SPACING_MAX   = 6000;
    localparam int  WIDTH_MIN         = 30;
    localparam int  WIDTH_MAX         = 300;

    // Give up on a return to sleep after this many polls
    localparam int  IDLE_POLLS   = 400;
    localparam real IDLE_POLL_PS = 250.0;
    localparam real MAX_RUN_PS   = 60.0e6;

    // Pulse thresholds
    // A lobe that one tap drives into the pad network peaks near the divider
    // of the tap and the load (LOBE_V). A whole monocycle swings about twice
    // that peak to peak and one lobe alone little more than once, so a pulse
    // must swing 1.5 LOBE_V to pass. Half of LOBE_V marks the output as loud.
    localparam real LOAD_OHM     = 50.0;
    localparam real LOBE_V       = SUPPLY_V * LOAD_OHM / (PULL_UP_OHM + LOAD_OHM);
    localparam real PP_MIN_V     = 1.5 * LOBE_V;
    localparam real LOUD_V       = 0.5 * LOBE_V;
    localparam real PULSE_GAP_PS = 1000.0;

    logic clk = 1'b0;
    logic rst_n;
    logic req = 1'b0;
    logic pol = 1'b0;
    wire  bias_en, arm, fire, pol_q, busy;
    wire  t1, t2, t3, tap_a, tap_b, tap_c, tap_d;
    real  outp, outn, vdiff;

    always #(CLOCK_PS / 2) clk = ~clk;

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .req(req),
        .pol(pol),
        .bias_en(bias_en),
        .arm(arm),
        .fire(fire),
        .pol_q(pol_q),
        .busy(busy)
    );

    pulse_model #(
        .FIRE_TO_T1_PS(FIRE_TO_T1_PS),
        .SPACING1_PS(SPACING1_PS),
        .SPACING2_PS(SPACING2_PS),
        .RESET_PS(RESET_PS),
        .TAP_PS(TAP_PS),
        .UP_LAG_PS(UP_LAG_PS),
        .DOWN_LAG_PS(DOWN_LAG_PS),
        .EDGE_PS(EDGE_PS),
        .SUPPLY_V(SUPPLY_V),
        .HEADER_OHM(HEADER_OHM),
        .RESERVE_F(RESERVE_F),
        .PULL_UP_OHM(PULL_UP_OHM),
        .PULL_DOWN_OHM(PULL_DOWN_OHM),
        .KEEPER_OHM(KEEPER_OHM),
        .LEG_F(LEG_F),
        .COUPLING_F(COUPLING_F),
        .OUTPUT_F(OUTPUT_F),
        .LOAD_OHM(LOAD_OHM)
    ) model (
        .arm(arm),
        .fire(fire),
        .pol_q(pol_q),
        .t1(t1),
        .t2(t2),
        .t3(t3),
        .tap_a(tap_a),
        .tap_b(tap_b),
        .tap_c(tap_c),
        .tap_d(tap_d),
        .outp(outp),
        .outn(outn),
        .vdiff(vdiff)
    );

    // Check counting
    string case_name = "start";
    int    checks = 0;
    int    failures = 0;

    function automatic real ns(input real ps);
        ns = ps / 1000.0;
    endfunction

    task automatic check(input logic pass, input string what);
        checks++;
        if (pass !== 1'b1) begin
            failures++;
            $display("FAIL at %0.3f ns in %s: %s", ns($realtime), case_name, what);
        end
    endtask

    // Event bookkeeping
    logic    serving = 1'b0;
    logic    wanted_pol;
    realtime accepted_at;
    realtime last_loud;
    real     vdiff_high, vdiff_low;
    real     req_to_fire_ps = 0.0;
    real     worst_req_to_fire_ps = 0.0;
    real     worst_phase_ps = 0.0;
    string   worst_case = "none";
    int      fire_rises, delay_rises, pulses, first_sign, first_tap;
    int      tap_rises [4];
    int      accepted = 0;
    int      ignored = 0;
    int      event_number = 0;

    function automatic string polarity_name(input logic value);
        polarity_name = value ? "negative" : "positive";
    endfunction

    function automatic string tap_name(input int tap);
        case (tap)
            0: tap_name = "A";
            1: tap_name = "B";
            2: tap_name = "C";
            3: tap_name = "D";
            default: tap_name = "none";
        endcase
    endfunction

    // Sort each request into accepted or ignored, by busy as the edge arrives
    always @(posedge req) begin
        if (rst_n === 1'b1) begin
            if (busy === 1'b1) begin
                ignored++;
                check(serving, "busy is high with no accepted request");
            end else begin
                check(busy === 1'b0, "busy is unknown at a request");
                accepted++;
                event_number++;
                serving = 1'b1;
                wanted_pol = pol;
                accepted_at = $realtime;
                fire_rises = 0;
                delay_rises = 0;
                pulses = 0;
                first_sign = 0;
                first_tap = -1;
                for (int tap = 0; tap < 4; tap++)
                    tap_rises[tap] = 0;
                vdiff_high = vdiff;
                vdiff_low = vdiff;
                fork
                    watch_wake(event_number);
                join_none
            end
        end
    end

    task automatic watch_wake(input int number);
        #(BUSY_RISE_PS);
        if (number == event_number && serving) begin
            check(busy === 1'b1, "busy did not rise within 1 ns of an accepted request");
            check(bias_en === 1'b1, "bias_en did not rise within 1 ns of an accepted request");
        end
        #(BUSY_LIMIT_PS - BUSY_RISE_PS);
        if (number == event_number && serving)
            check(1'b0, $sformatf("busy still high %0.1f ns after the request", ns(BUSY_LIMIT_PS)));
    endtask

    // Fire, delay taps and bridge taps
    always @(posedge fire) begin
        if (!serving)
            check(1'b0, "fire rose with no accepted request");
        else begin
            fire_rises++;
            if (fire_rises == 1) begin
                req_to_fire_ps = $realtime - accepted_at;
                if (req_to_fire_ps > worst_req_to_fire_ps) begin
                    worst_req_to_fire_ps = req_to_fire_ps;
                    worst_case = $sformatf("%s, request at %0.3f ns", case_name, ns(accepted_at));
                end
                check(pol_q === wanted_pol,
                      $sformatf("pol_q is %b at fire for a %s request", pol_q, polarity_name(wanted_pol)));
            end
        end
    end

    always @(posedge t1) begin
        if (!serving)
            check(1'b0, "delay tap t1 rose with no accepted request");
        else
            delay_rises++;
    end

    task automatic tap_rose(input int tap);
        if (!serving)
            check(1'b0, $sformatf("tap %s turned on with no accepted request", tap_name(tap)));
        else begin
            tap_rises[tap]++;
            if (first_tap < 0)
                first_tap = tap;
        end
    endtask

    always @(posedge tap_a) tap_rose(0);
    always @(posedge tap_b) tap_rose(1);
    always @(posedge tap_c) tap_rose(2);
    always @(posedge tap_d) tap_rose(3);

    // Count pulses in vdiff; a pulse is a loud stretch with no quiet gap of PULSE_GAP_PS
    always @(vdiff) begin
        if (vdiff > LOUD_V || vdiff < -LOUD_V) begin
            if (!serving) begin
                if ($realtime - last_loud > PULSE_GAP_PS)
                    check(1'b0, $sformatf("output of %0.3f V with no accepted request", vdiff));
            end else if (pulses == 0 || $realtime - last_loud > PULSE_GAP_PS) begin
                pulses++;
                if (pulses == 1)
                    first_sign = vdiff > 0.0 ? 1 : -1;
            end
            last_loud = $realtime;
        end
        if (serving) begin
            if (vdiff > vdiff_high)
                vdiff_high = vdiff;
            if (vdiff < vdiff_low)
                vdiff_low = vdiff;
        end
    end

    always @(posedge busy)
        if (rst_n === 1'b1 && !serving)
            check(1'b0, "busy rose with no accepted request");

    // No gated clock edge while asleep
    always @(posedge dut.gated_clock)
        if (rst_n === 1'b1 && busy !== 1'b1)
            check(1'b0, "gated clock rose while busy was low");

    // Judge each event as busy falls
    always @(negedge busy)
        if (rst_n === 1'b1 && serving)
            finish_event();

    task automatic finish_event();
        string name;
        int    number;
        logic  positive;
        name = polarity_name(wanted_pol);
        positive = (wanted_pol == 1'b0);
        number = event_number;
        check($realtime - accepted_at <= BUSY_LIMIT_PS,
              $sformatf("busy lasted %0.2f ns", ns($realtime - accepted_at)));
        check(fire_rises == 1, $sformatf("fire rose %0d times for one request", fire_rises));
        check(delay_rises == 1, $sformatf("delay tap t1 rose %0d times for one request", delay_rises));
        check(pulses == 1, $sformatf("%0d pulses for one %s request", pulses, name));
        check(first_sign == (positive ? 1 : -1),
              $sformatf("first lobe of a %s request is %s", name,
                        first_sign > 0 ? "positive" : first_sign < 0 ? "negative" : "missing"));
        check(vdiff_high - vdiff_low >= PP_MIN_V,
              $sformatf("pulse of %0.3f Vpp against at least %0.3f Vpp", vdiff_high - vdiff_low, PP_MIN_V));
        check(first_tap == (positive ? 0 : 2),
              $sformatf("first tap on is %s for a %s request", tap_name(first_tap), name));
        check(tap_rises[0] == 1 && tap_rises[1] == 1 && tap_rises[2] == 1 && tap_rises[3] == 1,
              $sformatf("taps A B C D turned on %0d %0d %0d %0d times", tap_rises[0], tap_rises[1], tap_rises[2], tap_rises[3]));

        // Every tap off and the line reset
        check(tap_a === 1'b0, "tap A still on as busy falls");
        check(tap_b === 1'b0, "tap B still on as busy falls");
        check(tap_c === 1'b0, "tap C still on as busy falls");
        check(tap_d === 1'b0, "tap D still on as busy falls");
        check(t1 === 1'b0, "delay tap t1 still high as busy falls");
        check(t2 === 1'b0, "delay tap t2 still high as busy falls");
        check(t3 === 1'b0, "delay tap t3 still high as busy falls");
        check(arm === 1'b0, "arm still high as busy falls");
        check(fire === 1'b0, "fire still high as busy falls");
        check(pol_q === wanted_pol, $sformatf("pol_q is %b as busy falls after a %s request", pol_q, name));
        serving = 1'b0;

        fork
            watch_sleep(number);
        join_none
    endtask

    // The gate closes on the falling clock edge after busy falls
    task automatic watch_sleep(input int number);
        #(CLOCK_PS);
        if (number == event_number && !serving) begin
            check(dut.gate_enable === 1'b0, "clock gate still open one clock period after busy fell");
            check(dut.gated_clock === 1'b0, "gated clock still high one clock period after busy fell");
            check(bias_en === 1'b0, "bias_en still high one clock period after busy fell");
        end
    endtask

    // Request drivers
    task automatic request_at(input real rise_ps, input logic polarity, input real width_ps);
        if (rise_ps - POL_SETUP_PS > $realtime)
            #(rise_ps - POL_SETUP_PS - $realtime);
        pol = polarity;
        #(rise_ps - $realtime);
        req = 1'b1;
        #(width_ps);
        req = 1'b0;
    endtask

    // Time of a request PHASE after the clock edge one period from now
    task automatic next_edge(input real phase_ps, output real rise_ps);
        @(posedge clk);
        rise_ps = $realtime + CLOCK_PS + phase_ps;
    endtask

    task automatic reset_sequencer();
        rst_n = 1'b0;
        #(RESET_LOW_PS);
        rst_n = 1'b1;
        serving = 1'b0;
    endtask

    // Wait for busy low and a closed gate, then sleep
    task automatic wait_idle();
        int polls;
        polls = 0;
        while ((busy !== 1'b0 || dut.gate_enable !== 1'b0) && polls < IDLE_POLLS) begin
            #(IDLE_POLL_PS);
            polls++;
        end
        if (polls >= IDLE_POLLS) begin
            check(1'b0, $sformatf("no return to sleep within %0.1f ns; resetting", ns(IDLE_POLLS * IDLE_POLL_PS)));
            reset_sequencer();
        end
        #(SLEEP_PS);
    endtask

    // Second request placed against the clock edge that follows fire falling,
    // where busy falls; the gate closes half a period later
    task automatic gate_close_case(input logic first_pol, input real offset_ps);
        real rise_ps, edge_ps;
        next_edge(FAST_PHASE_PS, rise_ps);
        request_at(rise_ps, first_pol, REQUEST_PS);
        fork
            @(negedge fire);
            #(BUSY_LIMIT_PS);
        join_any
        disable fork;
        check(fire === 1'b0, "fire did not fall within one event");
        edge_ps = $realtime + CLOCK_PS;
        request_at(edge_ps + offset_ps, ~first_pol, REQUEST_PS);
        wait_idle();
    endtask

    task automatic arm_flip_case(input logic first_pol, input logic with_request);
        real rise_ps;
        next_edge(FAST_PHASE_PS, rise_ps);
        request_at(rise_ps, first_pol, REQUEST_PS);
        fork
            @(posedge arm);
            #(BUSY_LIMIT_PS);
        join_any
        disable fork;
        check(arm === 1'b1, "arm did not rise within one event");
        #(ARM_FLIP_PS);
        if (with_request)
            request_at($realtime + POL_SETUP_PS, ~first_pol, REQUEST_PS);
        else
            pol = ~first_pol;
        wait_idle();
    endtask

    task automatic pair_case(input logic first_pol, input real phase_ps, input real gap_ps);
        real rise_ps;
        next_edge(phase_ps, rise_ps);
        fork
            request_at(rise_ps, first_pol, PAIR_WIDTH_PS);
            request_at(rise_ps + gap_ps, ~first_pol, PAIR_WIDTH_PS);
        join
        wait_idle();
    endtask

    // Give up on a run that never reaches its end
    initial begin
        #(MAX_RUN_PS);
        $fatal(1, "seq_tb: no end after %0.1f us of simulated time, in %s", MAX_RUN_PS / 1.0e6, case_name);
    end

    initial begin : cases
        real    rise_ps, phase_ps, spacing_ps, width_ps, next_ps;
        int     seed;
        logic   polarity;
        real    short_phases [4];

        // Reset with the clock running
        case_name = "reset";
        $display("seq_tb: %s", case_name);
        #(IDLE_POLL_PS);
        reset_sequencer();
        check({bias_en, arm, fire, pol_q, busy} === 5'b00000,
              $sformatf("outputs bias_en arm fire pol_q busy are %b after reset", {bias_en, arm, fire, pol_q, busy}));
        #(SLEEP_PS);
        check(dut.gated_clock === 1'b0, "gated clock not held low while asleep");

        // Request phase over one clock period
        case_name = "phase";
        $display("seq_tb: %s", case_name);
        for (int k = 0; k < PHASES; k++) begin
            phase_ps = FAST_PHASE_PS + k * PHASE_STEP_PS;
            next_edge(phase_ps, rise_ps);
            request_at(rise_ps, k % 2, REQUEST_PS);
            wait_idle();
            $display("seq_tb: request %0.2f ns after the clock edge, fire %0.2f ns after the request",
                     ns(phase_ps), ns(req_to_fire_ps));
            if (req_to_fire_ps > worst_phase_ps)
                worst_phase_ps = req_to_fire_ps;
        end
        $display("seq_tb: slowest phase gives fire %0.2f ns after the request", ns(worst_phase_ps));

        // Opposite polarity while busy, before pol_q loads
        case_name = "busy_opposite";
        $display("seq_tb: %s", case_name);
        for (int k = 0; k < 4; k++)
            pair_case(k % 2, k < 2 ? FAST_PHASE_PS : SLOW_PHASE_PS, S1_GAP_PS);

        case_name = "pair_2ns";
        $display("seq_tb: %s", case_name);
        for (int k = 0; k < 4; k++)
            pair_case(k % 2, k < 2 ? FAST_PHASE_PS : SLOW_PHASE_PS, PAIR_GAP_PS);

        // Short requests, two of them across a clock edge
        case_name = "short_request";
        $display("seq_tb: %s", case_name);
        short_phases[0] = FAST_PHASE_PS;
        short_phases[1] = CLOCK_PS / 2 - SHORT_REQUEST_PS / 2;
        short_phases[2] = SLOW_PHASE_PS;
        short_phases[3] = CLOCK_PS - SHORT_REQUEST_PS / 2;
        for (int k = 0; k < 4; k++) begin
            next_edge(short_phases[k], rise_ps);
            request_at(rise_ps, k % 2, SHORT_REQUEST_PS);
            wait_idle();
        end

        // Requests around the edges where busy falls and the gate closes
        case_name = "gate_close";
        $display("seq_tb: %s", case_name);
        for (int k = 0; k < 2; k++) begin
            gate_close_case(k, -EDGE_MARGIN_PS);
            gate_close_case(k, EDGE_MARGIN_PS);
            gate_close_case(k, CLOCK_PS / 2 - EDGE_MARGIN_PS);
            gate_close_case(k, CLOCK_PS / 2 + EDGE_MARGIN_PS);
        end

        // pol flipped while arm is high, alone and by a request
        case_name = "arm_flip";
        $display("seq_tb: %s", case_name);
        for (int k = 0; k < 2; k++) begin
            arm_flip_case(k, 1'b0);
            arm_flip_case(k, 1'b1);
        end

        // Random spacing, width and polarity from a fixed seed
        case_name = "random";
        $display("seq_tb: %s, %0d requests from seed %0d", case_name, RANDOM_REQUESTS, SEED);
        seed = SEED;
        @(posedge clk);
        next_ps = $realtime + CLOCK_PS + RANDOM_SKEW_PS;
        for (int k = 0; k < RANDOM_REQUESTS; k++) begin
            if ($dist_uniform(seed, 0, 99) < CLOSE_SHARE_PCT)
                spacing_ps = RANDOM_GRID_PS * $dist_uniform(seed, CLOSE_SPACING_MIN, CLOSE_SPACING_MAX);
            else
                spacing_ps = RANDOM_GRID_PS * $dist_uniform(seed, FAR_SPACING_MIN, FAR_SPACING_MAX);
            width_ps = RANDOM_GRID_PS * $dist_uniform(seed, WIDTH_MIN, WIDTH_MAX);
            if (width_ps > spacing_ps - POL_SETUP_PS - RANDOM_GRID_PS)
                width_ps = spacing_ps - POL_SETUP_PS - RANDOM_GRID_PS;
            polarity = $dist_uniform(seed, 0, 1);
            request_at(next_ps, polarity, width_ps);
            next_ps = next_ps + spacing_ps;
        end
        wait_idle();

        // Results
        case_name = "end";
        check(!serving, "an event is still open at the end");
        $display("seq_tb: %0d requests accepted, %0d ignored", accepted, ignored);
        $display("seq_tb: slowest request to fire in %s", worst_case);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("worst_req_to_fire_ns = %0.3f", ns(worst_req_to_fire_ps));
        $display("seq_tb: done");
        $finish;
    end

endmodule
