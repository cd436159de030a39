// Pulse event sequencer

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic req,
    input  logic pol,
    output logic bias_en,
    output logic arm,
    output logic fire,
    output logic pol_q,
    output logic busy
);

    logic       flag;
    logic       flag_reset_n;
    logic       pol_held;
    logic       sync;
    logic       run;
    logic [2:0] count;
    logic       hold;
    logic       gate_enable;
    logic       gated_clock;
    logic       last;

    // Request capture on req
    // The flag stays in reset while run is high, so requests during an event
    // are ignored and the flag falls only after run has taken over busy.
    assign flag_reset_n = rst_n & ~run;

    always_ff @(posedge req or negedge flag_reset_n)
        if (!flag_reset_n)
            flag <= 1'b0;
        else
            flag <= 1'b1;

    // Load the polarity only while no request is captured
    // The enable is the flag, which has been low since run rose. Gated by busy
    // instead, a request just after busy falls met the enable still switching
    // and kept the polarity of the last event.
    always_ff @(posedge req or negedge rst_n)
        if (!rst_n)
            pol_held <= 1'b0;
        else if (!flag)
            pol_held <= pol;

    // Drive busy and bias_en from separate cells
    // Two output ports can't share one net in the SPICE subcircuit.
    sky130_fd_sc_hd__or2_1 busy_gate (
        .A(flag),
        .B(run),
        .X(busy)
    );

    sky130_fd_sc_hd__or2_1 bias_gate (
        .A(flag),
        .B(run),
        .X(bias_en)
    );

    // Static clock gate
    // Only this cell sees clk while asleep. The enable opens it at once
    // (the first gated edge may be a runt) and closes it after a falling
    // edge of clk, through the hold flop.
    assign gate_enable = busy | hold;

    sky130_fd_sc_hd__and2_1 clock_gate (
        .A(clk),
        .B(gate_enable),
        .X(gated_clock)
    );

    // Keep the gate open until the falling edge after busy drops
    always_ff @(negedge gated_clock or negedge rst_n)
        if (!rst_n)
            hold <= 1'b0;
        else
            hold <= busy;

    // Synchronize the flag and step the event
    // run is the second synchronizer stage and then holds itself until
    // the last count. While asleep every flop here other than sync has
    // D = Q, so a runt edge at opening changes nothing.
    assign last = (count == 3'd5);

    always_ff @(posedge gated_clock or negedge rst_n)
        if (!rst_n) begin
            sync  <= 1'b0;
            run   <= 1'b0;
            count <= 3'd0;
            arm   <= 1'b0;
            fire  <= 1'b0;
            pol_q <= 1'b0;
        end else begin
            sync  <= flag;
            run   <= sync | (run & ~last);
            count <= (run & ~last) ? count + 3'd1 : 3'd0;
            arm   <= run & (count <= 3'd2);
            fire  <= run & (count >= 3'd1) & (count <= 3'd3);
            if (sync & ~run)
                pol_q <= pol_held;
        end

endmodule
