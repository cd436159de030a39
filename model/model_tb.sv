// Pulse model testbench

`timescale 1ps / 1fs

module model_tb #(
    // Model parameters, passed through unchanged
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
    parameter real STEP_PS       = 0.5,

    // Stimulus: arm, fire, arm off and fire off of the first pulse, the
    // second pulse HALF_PS later with the opposite polarity
    parameter real ARM_PS        = 500.0,
    parameter real FIRE_PS       = 1500.0,
    parameter real DISARM_PS     = 3500.0,
    parameter real UNFIRE_PS     = 4500.0,
    parameter real HALF_PS       = 5000.0,
    parameter real POLARITY_PS   = 4800.0,
    parameter real STOP_PS       = 10500.0,
    parameter real SAMPLE_PS     = 1.0
);

    logic arm = 1'b0, fire = 1'b0, pol_q = 1'b0;
    logic t1, t2, t3, tap_a, tap_b, tap_c, tap_d;
    real  outp, outn, vdiff;

    pulse_model #(
        .FIRE_TO_T1_PS(FIRE_TO_T1_PS), .SPACING1_PS(SPACING1_PS), .SPACING2_PS(SPACING2_PS),
        .RESET_PS(RESET_PS), .TAP_PS(TAP_PS), .UP_LAG_PS(UP_LAG_PS),
        .DOWN_LAG_PS(DOWN_LAG_PS), .EDGE_PS(EDGE_PS), .SUPPLY_V(SUPPLY_V),
        .HEADER_OHM(HEADER_OHM), .RESERVE_F(RESERVE_F), .PULL_UP_OHM(PULL_UP_OHM),
        .PULL_DOWN_OHM(PULL_DOWN_OHM), .KEEPER_OHM(KEEPER_OHM), .LEG_F(LEG_F),
        .COUPLING_F(COUPLING_F), .OUTPUT_F(OUTPUT_F), .STEP_PS(STEP_PS)
    ) dut (
        .arm, .fire, .pol_q, .t1, .t2, .t3, .tap_a, .tap_b, .tap_c, .tap_d, .outp, .outn, .vdiff
    );

    // Drive one pulse of each polarity
    initial begin
        fork
            #(ARM_PS) arm = 1'b1;
            #(FIRE_PS) fire = 1'b1;
            #(DISARM_PS) arm = 1'b0;
            #(UNFIRE_PS) fire = 1'b0;
            #(POLARITY_PS) pol_q = 1'b1;
            #(HALF_PS + ARM_PS) arm = 1'b1;
            #(HALF_PS + FIRE_PS) fire = 1'b1;
            #(HALF_PS + DISARM_PS) arm = 1'b0;
            #(HALF_PS + UNFIRE_PS) fire = 1'b0;
        join
    end

    // Write the differential output on an even grid
    integer record;
    real    now_ps;

    initial begin
        record = $fopen("model_vdiff.txt", "w");
        if (record == 0)
            $fatal(1, "model_tb: can't open model_vdiff.txt");
        $fdisplay(record, "time vdiff outp outn");
        now_ps = 0.0;
        while (now_ps <= STOP_PS) begin
            $fdisplay(record, "%.6e %.6e %.6e %.6e", now_ps * 1e-12, vdiff, outp, outn);
            #(SAMPLE_PS);
            now_ps = now_ps + SAMPLE_PS;
        end
        $fclose(record);
        $display("model_tb: wrote model_vdiff.txt to %.1f ps", STOP_PS);
        $finish;
    end

endmodule
