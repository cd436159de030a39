// Real-number pulse model

`timescale 1ps / 1fs

module pulse_model #(
    // Delay line, from the pg_delay bench
    parameter real FIRE_TO_T1_PS = 0.0,
    parameter real SPACING1_PS   = 0.0,
    parameter real SPACING2_PS   = 0.0,
    parameter real RESET_PS      = 0.0,

    // Tap logic, drivers, switched supply and bridge, from the output bench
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

    // Pad, bond wire, package pin and load of each output
    parameter real PAD_F         = 0.25e-12,
    parameter real BOND_OHM      = 1.0,
    parameter real BOND_H        = 1.0e-9,
    parameter real PIN_F         = 0.3e-12,
    parameter real LOAD_OHM      = 50.0,

    // Integration step while the bridge is active
    parameter real STEP_PS       = 0.5,
    parameter real SETTLE_PS     = 3000.0
) (
    input  logic arm,
    input  logic fire,
    input  logic pol_q,
    output logic t1,
    output logic t2,
    output logic t3,
    output logic tap_a,
    output logic tap_b,
    output logic tap_c,
    output logic tap_d,
    output real  outp,
    output real  outn,
    output real  vdiff
);

    localparam real STEP = STEP_PS * 1e-12;

    // Refuse a model whose measured parameters were never given
    initial begin
        if (FIRE_TO_T1_PS <= 0.0 || SPACING1_PS <= 0.0 || SPACING2_PS <= 0.0 || RESET_PS <= 0.0 ||
            TAP_PS <= 0.0 || UP_LAG_PS <= 0.0 || DOWN_LAG_PS <= 0.0 || EDGE_PS <= 0.0 ||
            SUPPLY_V <= 0.0 || HEADER_OHM <= 0.0 || RESERVE_F <= 0.0 || PULL_UP_OHM <= 0.0 ||
            PULL_DOWN_OHM <= 0.0 || KEEPER_OHM <= 0.0 || LEG_F <= 0.0 || COUPLING_F <= 0.0 ||
            OUTPUT_F <= 0.0)
            $fatal(1, "pulse_model: a measured parameter is unset or not positive");
    end

    // Delay line: rising fire is delayed stage by stage, falling fire resets every tap
    initial {t1, t2, t3} = 3'b000;

    always @(posedge fire) begin
        t1 <= #(FIRE_TO_T1_PS) 1'b1;
        t2 <= #(FIRE_TO_T1_PS + SPACING1_PS) 1'b1;
        t3 <= #(FIRE_TO_T1_PS + SPACING1_PS + SPACING2_PS) 1'b1;
    end

    always @(negedge fire) begin
        t1 <= #(RESET_PS) 1'b0;
        t2 <= #(RESET_PS) 1'b0;
        t3 <= #(RESET_PS) 1'b0;
    end

    // Tap logic of pg_edge; 1 is a conducting tap
    assign tap_a = arm & (pol_q ? (t2 & ~t3) : (t1 & ~t2));
    assign tap_b = arm & (pol_q ? t3 : t2);
    assign tap_c = arm & (pol_q ? (t1 & ~t2) : (t2 & ~t3));
    assign tap_d = arm & (pol_q ? t2 : t3);

    // Conduction windows after the drivers
    // A tap conducts only once its gate is well past half supply, so each window
    // opens a lag after the gate's half-supply crossing and closes the same lag
    // before it. Both edges are transport delays of the command, and a window
    // shorter than twice the lag never opens.
    localparam real UP_ON = TAP_PS + UP_LAG_PS - EDGE_PS / 2;
    localparam real UP_OFF = TAP_PS - UP_LAG_PS - EDGE_PS / 2;
    localparam real DOWN_ON = TAP_PS + DOWN_LAG_PS - EDGE_PS / 2;
    localparam real DOWN_OFF = TAP_PS - DOWN_LAG_PS - EDGE_PS / 2;

    initial begin
        if (UP_OFF <= 0.0 || DOWN_OFF <= 0.0)
            $fatal(1, "pulse_model: a conduction lag exceeds the tap path delay");
    end

    logic late_a = 1'b0, late_b = 1'b0, late_c = 1'b0, late_d = 1'b0;
    logic early_a = 1'b0, early_b = 1'b0, early_c = 1'b0, early_d = 1'b0;
    logic gate_a, gate_b, gate_c, gate_d;

    always @(tap_a) late_a <= #(UP_ON) tap_a;
    always @(tap_a) early_a <= #(UP_OFF) tap_a;
    always @(tap_b) late_b <= #(DOWN_ON) tap_b;
    always @(tap_b) early_b <= #(DOWN_OFF) tap_b;
    always @(tap_c) late_c <= #(UP_ON) tap_c;
    always @(tap_c) early_c <= #(UP_OFF) tap_c;
    always @(tap_d) late_d <= #(DOWN_ON) tap_d;
    always @(tap_d) early_d <= #(DOWN_OFF) tap_d;

    assign gate_a = late_a & early_a;
    assign gate_b = late_b & early_b;
    assign gate_c = late_c & early_c;
    assign gate_d = late_d & early_d;

    // Tap conductance as a share of full drive, ramped over the edge
    real share_a = 0.0, share_b = 0.0, share_c = 0.0, share_d = 0.0;

    function automatic real ramp(input real share, input logic on);
        real slew;
        slew = STEP_PS / EDGE_PS;
        if (on)
            ramp = (share + slew > 1.0) ? 1.0 : share + slew;
        else
            ramp = (share - slew < 0.0) ? 0.0 : share - slew;
    endfunction

    // Switched supply, and the leg, pad, bond current and load voltage of each output
    real supply = SUPPLY_V;
    real leg_p = 0.0, pad_p = 0.0, bond_p = 0.0, load_p = 0.0;
    real leg_n = 0.0, pad_n = 0.0, bond_n = 0.0, load_n = 0.0;

    localparam real NODE_F = PAD_F + OUTPUT_F;
    localparam real DETERMINANT = LEG_F * NODE_F + COUPLING_F * (LEG_F + NODE_F);

    // Slopes of one leg and the current that its pull-up draws
    // The leg and pad nodes share the coupling capacitor, so their slopes are
    // solved together.
    task automatic slopes(input real up, input real down, input real rail,
                          input real leg, input real pad, input real bond, input real load,
                          output real drawn, output real leg_slope, output real pad_slope,
                          output real bond_slope, output real load_slope);
        real source;
        drawn = up / PULL_UP_OHM * (rail - leg);
        source = drawn - (down / PULL_DOWN_OHM + 1.0 / KEEPER_OHM) * leg;
        leg_slope = (source * (NODE_F + COUPLING_F) - COUPLING_F * bond) / DETERMINANT;
        pad_slope = (COUPLING_F * source - (LEG_F + COUPLING_F) * bond) / DETERMINANT;
        bond_slope = (pad - BOND_OHM * bond - load) / BOND_H;
        load_slope = (bond - load / LOAD_OHM) / PIN_F;
    endtask

    // Advance the bridge by one step (Heun), since a plain Euler step is far
    // from settled against the leg's few-picosecond time constant
    task automatic advance(input real a0, input real b0, input real c0, input real d0,
                           input real a1, input real b1, input real c1, input real d1);
        real drawn_p, drawn_n;
        real lp1, pp1, bp1, ldp1, ln1, pn1, bn1, ldn1, s1;
        real lp2, pp2, bp2, ldp2, ln2, pn2, bn2, ldn2, s2;
        slopes(a0, b0, supply, leg_p, pad_p, bond_p, load_p, drawn_p, lp1, pp1, bp1, ldp1);
        slopes(c0, d0, supply, leg_n, pad_n, bond_n, load_n, drawn_n, ln1, pn1, bn1, ldn1);
        s1 = ((SUPPLY_V - supply) / HEADER_OHM - drawn_p - drawn_n) / RESERVE_F;
        slopes(a1, b1, supply + STEP * s1, leg_p + STEP * lp1, pad_p + STEP * pp1,
               bond_p + STEP * bp1, load_p + STEP * ldp1, drawn_p, lp2, pp2, bp2, ldp2);
        slopes(c1, d1, supply + STEP * s1, leg_n + STEP * ln1, pad_n + STEP * pn1,
               bond_n + STEP * bn1, load_n + STEP * ldn1, drawn_n, ln2, pn2, bn2, ldn2);
        s2 = ((SUPPLY_V - supply - STEP * s1) / HEADER_OHM - drawn_p - drawn_n) / RESERVE_F;
        leg_p  = leg_p  + STEP * (lp1 + lp2) / 2.0;
        pad_p  = pad_p  + STEP * (pp1 + pp2) / 2.0;
        bond_p = bond_p + STEP * (bp1 + bp2) / 2.0;
        load_p = load_p + STEP * (ldp1 + ldp2) / 2.0;
        leg_n  = leg_n  + STEP * (ln1 + ln2) / 2.0;
        pad_n  = pad_n  + STEP * (pn1 + pn2) / 2.0;
        bond_n = bond_n + STEP * (bn1 + bn2) / 2.0;
        load_n = load_n + STEP * (ldn1 + ldn2) / 2.0;
        supply = supply + STEP * (s1 + s2) / 2.0;
    endtask

    // Integrate only while a tap moves and for a settling time after, so that long
    // sleeps between pulses cost no steps
    logic any_gate;
    real  quiet_ps, last_a, last_b, last_c, last_d;

    assign any_gate = late_a | late_b | late_c | late_d | early_a | early_b | early_c | early_d |
                      tap_a | tap_b | tap_c | tap_d;

    initial begin
        outp = 0.0;
        outn = 0.0;
        vdiff = 0.0;
        forever begin
            wait (any_gate);
            quiet_ps = 0.0;
            while (quiet_ps < SETTLE_PS) begin
                #(STEP_PS);
                last_a = share_a;
                last_b = share_b;
                last_c = share_c;
                last_d = share_d;
                share_a = ramp(share_a, gate_a);
                share_b = ramp(share_b, gate_b);
                share_c = ramp(share_c, gate_c);
                share_d = ramp(share_d, gate_d);
                advance(last_a, last_b, last_c, last_d, share_a, share_b, share_c, share_d);
                outp = load_p;
                outn = load_n;
                vdiff = load_p - load_n;
                if (any_gate || share_a > 0.0 || share_b > 0.0 || share_c > 0.0 || share_d > 0.0)
                    quiet_ps = 0.0;
                else
                    quiet_ps = quiet_ps + STEP_PS;
            end
        end
    end

endmodule
