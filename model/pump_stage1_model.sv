// -----------------------------------------------------------------------------
//  pump_stage1_model.sv   stage 1, open-circuit level behind Rout
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pump_stage1_model #(
    parameter real VDD    = 1.2,
    parameter real GAIN   = 1.716,
    parameter real ROUT   = 3.11e+05,
    parameter real PERIOD = 100e-9
) (
    input  logic pump_clk,
    input  real  vneg1,
    output real  drawn
);

    real voc;

    assign voc = -GAIN * VDD;

    // charge taken out of VNEG1 so far, one clock's worth at each edge
    initial drawn = 0.0;

    always @(posedge pump_clk)
        drawn <= drawn + (vneg1 - voc) / ROUT * PERIOD;

endmodule
