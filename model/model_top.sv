// -----------------------------------------------------------------------------
//  model_top.sv   model of the analog top with burst_ctrl
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_top #(
    parameter real    ILOAD        = 100e-9,
    parameter real    TRAMP        = 1000.0,
    parameter real    TRELEASE     = 2000.0,
    parameter real    VREF_START   = 0.0,
    parameter real    VREF_FINAL   = 0.75,
    parameter real    AFTER_OK     = 10000.0,
    parameter real    LIMIT        = 70000.0,
    parameter real    TABLE_STEP   = 5.0,
    parameter real    VDD                = 1.2,
    parameter real    STAGE1_GAIN        = 1.716,
    parameter real    STAGE1_ROUT        = 3.11e+05,
    parameter real    STAGE2_FOLLOW      = 1.227,
    parameter real    STAGE2_GAIN        = 0.8735,
    parameter real    STAGE2_ROUT        = 1.737e+05,
    parameter real    STAGE2_DRAW        = 1.08,
    parameter real    VNEG1_CAPACITANCE  = 2.135e-12,
    parameter real    VBB_CAPACITANCE    = 2.001e-11,
    parameter real    DIVIDER_RESISTANCE = 2.247e+07,
    parameter real    OFFSET             = -0.0002821,
    parameter real    COARSE_SHIFT       = 0.04137,
    parameter real    NOISE_RMS          = 0.0,
    parameter integer SEED               = 1,
    parameter real    SWITCH_CHARGE      = 9.626e-13,
    parameter real    CHARGE_GAIN        = 1.069,
    parameter real    IDLE_CURRENT       = 4.656e-08,
    parameter real    COMPARATOR_CURRENT = 1.294e-07
);

    // -------------------------------------------------------------------------
    //  Clock, reset and reference
    // -------------------------------------------------------------------------

    // 10 MHz from 50 ns, reset released at a falling clock edge
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  vref;
    real  iload = ILOAD;
    logic ref_good = 1'b0;

    initial #50 forever #50 clk = ~clk;

    initial #(TRELEASE) rst_n = 1'b1;

    initial forever #1 vref = ($realtime >= TRAMP) ? VREF_FINAL
                               : VREF_START + (VREF_FINAL - VREF_START) * $realtime / TRAMP;

    // the reference counts as settled within 1 % of its final value
    always @(posedge clk)
        ref_good <= (vref >= 0.99 * VREF_FINAL);

    // -------------------------------------------------------------------------
    //  Analog top and controller
    // -------------------------------------------------------------------------

    logic pump_clk;
    logic strobe;
    logic coarse;
    logic below;
    logic vbb_ok;
    real  vbb;
    real  vneg1;

    analog_top_model #(
        .VDD                (VDD),
        .STAGE1_GAIN        (STAGE1_GAIN),
        .STAGE1_ROUT        (STAGE1_ROUT),
        .STAGE2_FOLLOW      (STAGE2_FOLLOW),
        .STAGE2_GAIN        (STAGE2_GAIN),
        .STAGE2_ROUT        (STAGE2_ROUT),
        .STAGE2_DRAW        (STAGE2_DRAW),
        .VNEG1_CAPACITANCE  (VNEG1_CAPACITANCE),
        .VBB_CAPACITANCE    (VBB_CAPACITANCE),
        .DIVIDER_RESISTANCE (DIVIDER_RESISTANCE),
        .OFFSET             (OFFSET),
        .COARSE_SHIFT       (COARSE_SHIFT),
        .NOISE_RMS          (NOISE_RMS),
        .SEED               (SEED),
        .SWITCH_CHARGE      (SWITCH_CHARGE),
        .CHARGE_GAIN        (CHARGE_GAIN),
        .IDLE_CURRENT       (IDLE_CURRENT),
        .COMPARATOR_CURRENT (COMPARATOR_CURRENT)
    ) analog (
        .pump_clk (pump_clk),
        .strobe   (strobe),
        .coarse   (coarse),
        .vref     (vref),
        .iload    (iload),
        .below    (below),
        .vbb      (vbb),
        .vneg1    (vneg1)
    );

    burst_ctrl controller (
        .clk      (clk),
        .rst_n    (rst_n),
        .ref_good (ref_good),
        .below    (below),
        .pump_clk (pump_clk),
        .strobe   (strobe),
        .coarse   (coarse),
        .vbb_ok   (vbb_ok)
    );

    // -------------------------------------------------------------------------
    //  Table
    // -------------------------------------------------------------------------

    // Logic levels are written at VDD, as the transistor benches save them,
    // so that the same measurements read both.
    integer record;
    string  path;
    real    ok_since = -1.0;

    function automatic real level(input logic value);
        return (value === 1'b1) ? VDD : (value === 1'b0) ? 0.0 : 0.5 * VDD;
    endfunction

    initial begin
        if (!$value$plusargs("record=%s", path))
            path = "model.dat";
        record = $fopen(path, "w");
        if (record == 0) begin
            $display("model_top: cannot open %s", path);
            $fatal(1);
        end
        $fwrite(record, "time v(vbb) v(vneg1) v(pump_clk) v(vbb_ok) v(vlogic) v(strobe) v(coarse) v(below) supply_charge\n");
        forever begin
            $fwrite(record, "%e %.9e %.9e %g %g %g %g %g %g %.9e\n", $realtime * 1e-9, vbb, vneg1, level(pump_clk),
                    level(vbb_ok), VDD, level(strobe), level(coarse), level(below), analog.supply_charge);
            if (vbb_ok === 1'b1 && ok_since < 0.0)
                ok_since = $realtime;
            if ((ok_since >= 0.0 && $realtime - ok_since >= AFTER_OK) || $realtime >= LIMIT) begin
                $fclose(record);
                $finish;
            end
            #(TABLE_STEP);
        end
    end

endmodule
