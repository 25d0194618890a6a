// -----------------------------------------------------------------------------
//  pump_stage2_model.sv   stage 2, level following VNEG1 behind Rout
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pump_stage2_model #(
    parameter real VDD    = 1.2,
    parameter real FOLLOW = 1.227,
    parameter real GAIN   = 0.8735,
    parameter real ROUT   = 1.737e+05,
    parameter real DRAW   = 1.08,
    parameter real PERIOD = 100e-9
) (
    input  logic pump_clk,
    input  real  vneg1,
    input  real  vbb,
    output real  drawn,
    output real  returned
);

    real voc;

    // the flying nodes precharge from VNEG1, so the level follows it
    assign voc = FOLLOW * vneg1 - GAIN * VDD;

    // Charge taken out of VBB, and charge put into VNEG1. The well pump and
    // the level shifters return their charge through VNEG1 too, so more
    // comes back than was taken.
    initial begin
        drawn    = 0.0;
        returned = 0.0;
    end

    always @(posedge pump_clk) begin
        drawn    <= drawn + (vbb - voc) / ROUT * PERIOD;
        returned <= returned + DRAW * (vbb - voc) / ROUT * PERIOD;
    end

endmodule
