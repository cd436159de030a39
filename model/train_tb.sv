// Pulse train testbench

`timescale 1ps / 1fs

module train_tb #(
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

    // Train: one event per period, arm and fire as the sequencer spaces them
    parameter int  PULSES        = 400,
    parameter int  SEED          = 7,
    parameter real PERIOD_PS     = 10.0e6,
    parameter real CLOCK_PS      = 4000.0,
    parameter real RECORD_PS     = 3000.0,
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

    integer record, pulse, seed, positives;
    real    start_ps, sample_ps;

    // Fire each pulse with a random polarity and record vdiff around it
    // pol_q loads a cycle before arm, arm leads fire by one cycle, and arm
    // and fire fall two and three cycles after fire, as in the event sequence.
    initial begin
        record = $fopen("train_vdiff.txt", "w");
        if (record == 0)
            $fatal(1, "train_tb: can't open train_vdiff.txt");
        $fdisplay(record, "pulse pol time vdiff");
        seed = SEED;
        positives = 0;
        for (pulse = 0; pulse < PULSES; pulse = pulse + 1) begin
            start_ps = pulse * PERIOD_PS;
            #(start_ps + CLOCK_PS - $realtime);
            pol_q = $random(seed) & 1;
            positives = positives + (pol_q == 1'b0);
            #(CLOCK_PS) arm = 1'b1;
            #(CLOCK_PS) fire = 1'b1;
            for (sample_ps = 0.0; sample_ps < RECORD_PS; sample_ps = sample_ps + SAMPLE_PS) begin
                $fdisplay(record, "%0d %0d %.6e %.6e", pulse, pol_q, ($realtime - start_ps) * 1e-12, vdiff);
                #(SAMPLE_PS);
            end
            #(2 * CLOCK_PS - RECORD_PS) arm = 1'b0;
            #(CLOCK_PS) fire = 1'b0;
        end
        $fclose(record);
        $display("train_tb: %0d pulses, %0d positive", PULSES, positives);
        $finish;
    end

endmodule
