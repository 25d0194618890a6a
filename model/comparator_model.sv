// -----------------------------------------------------------------------------
//  comparator_model.sv   clocked threshold with offset and noise
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module comparator_model #(
    parameter real    OFFSET       = -0.0002821,
    parameter real    COARSE_SHIFT = 0.04137,
    parameter real    NOISE_RMS    = 0.0,
    parameter real    DECISION     = 10.0,
    parameter integer SEED         = 1
) (
    input  logic strobe,
    input  logic coarse,
    input  real  tap,
    output logic below
);

    integer seed = SEED;
    real    threshold;
    real    noise;

    // The latch clears as each decision starts, so an undecided comparator
    // reads 0 until the decision lands. Noise is drawn in microvolts because
    // $dist_normal takes integers.
    initial below = 1'b0;

    always @(posedge strobe) begin
        threshold = OFFSET + (coarse ? COARSE_SHIFT : 0.0);
        noise     = (NOISE_RMS > 0.0) ? $dist_normal(seed, 0, $rtoi(NOISE_RMS * 1e6)) * 1e-6 : 0.0;
        below     = 1'b0;
        below     <= #(DECISION) (tap < threshold + noise);
    end

endmodule
