// -----------------------------------------------------------------------------
//  burst_ctrl_cosim.sv   burst_ctrl with vector ports for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ivlng lists ports by vector, so each direction is one bus
module burst_ctrl_cosim (
    input  wire [3:0] inputs,
    output wire [3:0] outputs
);

    burst_ctrl controller (
        .clk      (inputs[3]),
        .rst_n    (inputs[2]),
        .ref_good (inputs[1]),
        .below    (inputs[0]),
        .pump_clk (outputs[3]),
        .strobe   (outputs[2]),
        .coarse   (outputs[1]),
        .vbb_ok   (outputs[0])
    );

endmodule
