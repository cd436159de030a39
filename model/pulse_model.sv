// Real-number pulse model

`timescale 1ps / 1fs

module pulse_model #(
    // Delay line, from the pg_delay bench
    parameter real FIRE_TO_T1_PS = 0.0,
    parameter real SPACING1_PS   = 0.0,
    parameter real SPACING2_PS   = 0.0,
    parameter real RESET_PS      = 0.0,

    // Tap logic, drivers and bridge, from the output bench
    parameter real TAP_PS        = 0.0,
    parameter real EDGE_PS       = 0.0,
    parameter real SUPPLY_V      = 0.0,
    parameter real PULL_UP_OHM   = 0.0,
    parameter real PULL_DOWN_OHM = 0.0,
    parameter real KEEPER_OHM    = 0.0,
    parameter real LEG_F         = 0.0,
    parameter real COUPLING_F    = 0.0,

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
            TAP_PS <= 0.0 || EDGE_PS <= 0.0 || SUPPLY_V <= 0.0 || PULL_UP_OHM <= 0.0 ||
            PULL_DOWN_OHM <= 0.0 || KEEPER_OHM <= 0.0 || LEG_F <= 0.0 || COUPLING_F <= 0.0)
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

    // Gate commands after the drivers, kept as transport delays so that short windows pass
    logic gate_a = 1'b0, gate_b = 1'b0, gate_c = 1'b0, gate_d = 1'b0;

    always @(tap_a) gate_a <= #(TAP_PS) tap_a;
    always @(tap_b) gate_b <= #(TAP_PS) tap_b;
    always @(tap_c) gate_c <= #(TAP_PS) tap_c;
    always @(tap_d) gate_d <= #(TAP_PS) tap_d;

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

    // Leg, pad, bond current and load voltage of each output
    real leg_p = 0.0, pad_p = 0.0, bond_p = 0.0, load_p = 0.0;
    real leg_n = 0.0, pad_n = 0.0, bond_n = 0.0, load_n = 0.0;

    // Advance one leg by one step
    // The leg and pad nodes share the coupling capacitor, so their slopes are
    // solved together; the bond current and load follow by forward Euler.
    task automatic advance(input real up, input real down,
                           inout real leg, inout real pad, inout real bond, inout real load);
        real source, determinant, leg_slope, pad_slope, bond_slope, load_slope;
        source = up / PULL_UP_OHM * (SUPPLY_V - leg) - (down / PULL_DOWN_OHM + 1.0 / KEEPER_OHM) * leg;
        determinant = LEG_F * PAD_F + COUPLING_F * (LEG_F + PAD_F);
        leg_slope = (source * (PAD_F + COUPLING_F) - COUPLING_F * bond) / determinant;
        pad_slope = (COUPLING_F * source - (LEG_F + COUPLING_F) * bond) / determinant;
        bond_slope = (pad - BOND_OHM * bond - load) / BOND_H;
        load_slope = (bond - load / LOAD_OHM) / PIN_F;
        leg  = leg + STEP * leg_slope;
        pad  = pad + STEP * pad_slope;
        bond = bond + STEP * bond_slope;
        load = load + STEP * load_slope;
    endtask

    // Integrate only while a tap moves and for a settling time after, so that long
    // sleeps between pulses cost no steps
    logic any_gate;
    real  quiet_ps;

    assign any_gate = gate_a | gate_b | gate_c | gate_d | tap_a | tap_b | tap_c | tap_d;

    initial begin
        outp = 0.0;
        outn = 0.0;
        vdiff = 0.0;
        forever begin
            wait (any_gate);
            quiet_ps = 0.0;
            while (quiet_ps < SETTLE_PS) begin
                #(STEP_PS);
                share_a = ramp(share_a, gate_a);
                share_b = ramp(share_b, gate_b);
                share_c = ramp(share_c, gate_c);
                share_d = ramp(share_d, gate_d);
                advance(share_a, share_b, leg_p, pad_p, bond_p, load_p);
                advance(share_c, share_d, leg_n, pad_n, bond_n, load_n);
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
