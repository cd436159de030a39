// Reset test of the synthesized sequencer

`timescale 1ps / 1fs

module seq_reset_tb;

    // Clock and case timing
    localparam real CLOCK_PS       = 4000.0;
    localparam real RESET_AT_PS    = 100.0;
    localparam real RESET_LOW_PS   = 20000.0;
    localparam real RESET_SETTLE_PS = 1500.0;
    localparam real SLEEP_PS       = 12000.0;
    localparam real POL_SETUP_PS   = 1000.0;
    localparam real REQUEST_PS     = 1500.0;
    localparam real SLOW_PHASE_PS  = 2100.0;
    localparam real BUSY_LIMIT_PS  = 10 * CLOCK_PS;
    localparam real AFTER_EVENT_PS = 2 * CLOCK_PS;

    logic clk = 1'b0;
    logic rst_n;
    logic req = 1'b0;
    logic pol = 1'b0;
    wire  bias_en, arm, fire, pol_q, busy;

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

    // Unknown outputs while checking is on, at every clock edge and every output change
    string phase_name = "start";
    logic  checking = 1'b0;
    int    checks = 0;
    int    unknown_outputs = 0;
    int    fire_rises = 0;

    task automatic look(input string what);
        logic [4:0] outputs;
        outputs = {bias_en, arm, fire, pol_q, busy};
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            checks++;
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_outputs++;
                $display("UNKNOWN at %0.3f ns in %s (%s): bias_en arm fire pol_q busy = %b",
                         $realtime / 1000.0, phase_name, what, outputs);
            end
        end
    endtask

    always @(clk)
        if (checking)
            look("clock edge");

    always @(bias_en or arm or fire or pol_q or busy)
        if (checking)
            look("output change");

    always @(posedge fire)
        if (checking)
            fire_rises++;

    initial begin
        real rise_ps;

        // Reset with the clock running, from unknown flops
        phase_name = "reset";
        $display("seq_reset: %s", phase_name);
        #(RESET_AT_PS);
        rst_n = 1'b0;
        #(RESET_SETTLE_PS);
        checking = 1'b1;
        look("in reset");
        #(RESET_LOW_PS - RESET_SETTLE_PS);
        rst_n = 1'b1;

        phase_name = "asleep";
        $display("seq_reset: %s", phase_name);
        #(SLEEP_PS);

        // First event, negative so that pol_q must load a one
        phase_name = "first event";
        $display("seq_reset: %s", phase_name);
        @(posedge clk);
        rise_ps = $realtime + CLOCK_PS + SLOW_PHASE_PS;
        #(rise_ps - POL_SETUP_PS - $realtime);
        pol = 1'b1;
        #(POL_SETUP_PS);
        req = 1'b1;
        #(REQUEST_PS);
        req = 1'b0;
        while (busy !== 1'b0 && $realtime < rise_ps + BUSY_LIMIT_PS)
            @(clk);
        #(AFTER_EVENT_PS);
        look("after the event");
        checking = 1'b0;

        if (fire_rises != 1)
            $fatal(1, "seq_reset: fire rose %0d times in the first event, so the test did not run one event", fire_rises);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks);
        $display("seq_reset: done");
        $finish;
    end

endmodule
