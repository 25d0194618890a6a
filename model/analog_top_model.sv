// -----------------------------------------------------------------------------
//  analog_top_model.sv   real-number model of the analog top
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module analog_top_model #(
    parameter real    VDD                 = 1.2,
    parameter real    PERIOD              = 100e-9,
    parameter real    STAGE1_GAIN         = 1.716,
    parameter real    STAGE1_ROUT         = 3.11e+05,
    parameter real    STAGE2_FOLLOW       = 1.227,
    parameter real    STAGE2_GAIN         = 0.8735,
    parameter real    STAGE2_ROUT         = 1.737e+05,
    parameter real    STAGE2_DRAW         = 1.08,
    parameter real    VNEG1_CAPACITANCE   = 2.135e-12,
    parameter real    VBB_CAPACITANCE     = 2.001e-11,
    parameter real    DIVIDER_RESISTANCE  = 2.247e+07,
    parameter real    OFFSET              = -0.0002821,
    parameter real    COARSE_SHIFT        = 0.04137,
    parameter real    NOISE_RMS           = 0.0,
    parameter integer SEED                = 1,
    parameter real    SWITCH_CHARGE       = 9.626e-13,
    parameter real    CHARGE_GAIN         = 1.069,
    parameter real    IDLE_CURRENT        = 4.656e-08,
    parameter real    COMPARATOR_CURRENT  = 1.294e-07,
    parameter real    STEP                = 5.0
) (
    input  logic pump_clk,
    input  logic strobe,
    input  logic coarse,
    input  real  vref,
    input  real  iload,
    output logic below,
    output real  vbb,
    output real  vneg1
);

    // -------------------------------------------------------------------------
    //  Blocks
    // -------------------------------------------------------------------------

    // The gated clock is unknown until the controller's reset reaches its
    // clock gate, and an edge into the unknown is no pump clock.
    logic pump_edge;

    assign pump_edge = (pump_clk === 1'b1);

    real stage1_drawn;
    real stage2_drawn;
    real stage2_returned;
    real tap;
    real divider_current;

    pump_stage1_model #(
        .VDD    (VDD),
        .GAIN   (STAGE1_GAIN),
        .ROUT   (STAGE1_ROUT),
        .PERIOD (PERIOD)
    ) stage1 (
        .pump_clk (pump_edge),
        .vneg1    (vneg1),
        .drawn    (stage1_drawn)
    );

    pump_stage2_model #(
        .VDD    (VDD),
        .FOLLOW (STAGE2_FOLLOW),
        .GAIN   (STAGE2_GAIN),
        .ROUT   (STAGE2_ROUT),
        .DRAW   (STAGE2_DRAW),
        .PERIOD (PERIOD)
    ) stage2 (
        .pump_clk (pump_edge),
        .vneg1    (vneg1),
        .vbb      (vbb),
        .drawn    (stage2_drawn),
        .returned (stage2_returned)
    );

    divider_model #(
        .RESISTANCE (DIVIDER_RESISTANCE)
    ) divider (
        .vref    (vref),
        .vbb     (vbb),
        .tap     (tap),
        .current (divider_current)
    );

    comparator_model #(
        .OFFSET       (OFFSET),
        .COARSE_SHIFT (COARSE_SHIFT),
        .NOISE_RMS    (NOISE_RMS),
        .SEED         (SEED)
    ) comparator (
        .strobe (strobe),
        .coarse (coarse),
        .tap    (tap),
        .below  (below)
    );

    // -------------------------------------------------------------------------
    //  Nodes
    // -------------------------------------------------------------------------

    // Each node is the charge on its capacitor. The load resistor draws
    // iload at -1.5 V, and the divider current flows from VREF into VBB.
    real load_charge;
    real load_current;

    assign load_current = -vbb * iload / 1.5;
    assign vbb          = (load_charge - stage2_drawn) / VBB_CAPACITANCE;
    assign vneg1        = (stage2_returned - stage1_drawn) / VNEG1_CAPACITANCE;

    initial load_charge = 0.0;

    always #(STEP)
        load_charge = load_charge + (load_current + divider_current) * STEP * 1e-9;

    // -------------------------------------------------------------------------
    //  Supply charge
    // -------------------------------------------------------------------------

    // Each pump clock takes the switching charge and the charge that both
    // stages move, the comparator and the idle core their own currents.
    real    supply_charge;
    integer pump_clocks;

    initial begin
        pump_clocks   = 0;
        supply_charge = 0.0;
    end

    always @(posedge pump_edge)
        pump_clocks <= pump_clocks + 1;

    always #(STEP)
        supply_charge = pump_clocks * SWITCH_CHARGE + CHARGE_GAIN * (stage1_drawn + stage2_drawn)
                        + (IDLE_CURRENT + COMPARATOR_CURRENT) * $realtime * 1e-9;

endmodule
