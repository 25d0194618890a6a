// -----------------------------------------------------------------------------
//  divider_model.sv   2:1 divider from VREF to VBB
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module divider_model #(
    parameter real RESISTANCE = 2.247e+07
) (
    input  real vref,
    input  real vbb,
    output real tap,
    output real current
);

    assign tap     = (2.0 * vref + vbb) / 3.0;
    assign current = (vref - vbb) / RESISTANCE;

endmodule
