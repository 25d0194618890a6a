// -----------------------------------------------------------------------------
//  burst_ctrl_reset_tb.sv   burst_ctrl reset at points of operation
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module burst_ctrl_reset_tb;

    // -------------------------------------------------------------------------
    //  Constants
    // -------------------------------------------------------------------------

    localparam int  HALF       = 50;
    localparam int  PERIOD     = 100;
    localparam real VREF       = 0.75;
    localparam real LOAD       = 100e-9;
    localparam int  OK_WAIT_US = 60;
    localparam int  MESSAGES   = 40;

    // -------------------------------------------------------------------------
    //  Controller and analog top
    // -------------------------------------------------------------------------

    logic clk = 1'b0;
    logic rst_n;
    logic ref_good;
    real  vref;
    real  iload;
    logic below;
    logic pump_clk;
    logic strobe;
    logic coarse;
    logic vbb_ok;
    real  vbb;
    real  vneg1;

    burst_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .ref_good (ref_good),
        .below    (below),
        .pump_clk (pump_clk),
        .strobe   (strobe),
        .coarse   (coarse),
        .vbb_ok   (vbb_ok)
    );

    analog_top_model plant (
        .pump_clk (pump_clk),
        .strobe   (strobe),
        .coarse   (coarse),
        .vref     (vref),
        .iload    (iload),
        .below    (below),
        .vbb      (vbb),
        .vneg1    (vneg1)
    );

    always #HALF clk = ~clk;

    // -------------------------------------------------------------------------
    //  Unknown outputs
    // -------------------------------------------------------------------------

    // The clock gate's latch has no reset. It takes the cleared enable in the
    // first low phase of the clock, so the count starts at the first falling
    // edge with rst_n low.
    int reset_unknowns = 0;
    int failures       = 0;
    bit checking       = 1'b0;

    task automatic unknown(input string where);
        reset_unknowns++;
        if (reset_unknowns <= MESSAGES)
            $display("UNKNOWN %0.3f us, %s: pump_clk %b strobe %b coarse %b vbb_ok %b",
                     $realtime / 1000.0, where, pump_clk, strobe, coarse, vbb_ok);
    endtask

    task automatic fail(input string message);
        failures++;
        if (failures <= MESSAGES)
            $display("FAIL %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    always @(negedge clk)
        if (!checking && rst_n === 1'b0)
            checking = 1'b1;

    // $isunknown of a concatenation reads 1 in Icarus 13, so unknown
    // outputs are found through the reduction instead.
    always @(pump_clk or strobe or coarse or vbb_ok)
        if (checking && (^{pump_clk, strobe, coarse, vbb_ok}) === 1'bx)
            unknown("output change");

    always @(clk)
        if (checking && (^{pump_clk, strobe, coarse, vbb_ok}) === 1'bx)
            unknown("clock edge");

    // A reset in the middle of a pump pulse must not cut it short
    always @(pump_clk) begin
        if (checking && pump_clk === 1'b1 && $time % PERIOD != HALF)
            fail("pump_clk rises away from a clock rise");
        if (checking && pump_clk === 1'b0 && $time % PERIOD != 0)
            fail("pump_clk falls away from a clock fall");
    end

    // -------------------------------------------------------------------------
    //  Reset points
    // -------------------------------------------------------------------------

    task automatic wait_us(input real microseconds);
        #(microseconds * 1000.0);
    endtask

    // Asserts rst_n for low_ns. strobe, coarse and vbb_ok clear at once, and
    // pump_clk is low once the clock has been low under reset.
    task automatic reset_for(input string point, input int low_ns);
        real vbb_at_reset;

        vbb_at_reset = vbb;
        rst_n = 1'b0;
        #1;
        if (strobe !== 1'b0 || coarse !== 1'b0 || vbb_ok !== 1'b0)
            fail($sformatf("%s: strobe %b coarse %b vbb_ok %b just after rst_n falls",
                           point, strobe, coarse, vbb_ok));
        #(low_ns - 1);
        if (low_ns >= PERIOD && pump_clk !== 1'b0)
            fail($sformatf("%s: pump_clk %b after %0d ns of reset", point, pump_clk, low_ns));
        rst_n = 1'b1;
        $display("logic reset: %s at %0.3f us, VBB %0.3f V", point, ($realtime - low_ns) / 1000.0, vbb_at_reset);
    endtask

    // Strobes resume after a release, four clocks later at the latest
    task automatic expect_strobe(input string point);
        fork : waiting
            wait (strobe === 1'b1);
            begin
                #(6 * PERIOD);
                fail($sformatf("%s: no strobe within six clocks of the release", point));
            end
        join_any
        disable waiting;
    endtask

    task automatic expect_ok(input string point);
        fork : waiting
            wait (vbb_ok === 1'b1);
            begin
                wait_us(OK_WAIT_US);
                fail($sformatf("%s: vbb_ok not up within %0d us", point, OK_WAIT_US));
            end
        join_any
        disable waiting;
    endtask

    initial begin
        vref     = VREF;
        iload    = LOAD;
        ref_good = 1'b1;
        #1 rst_n = 1'b0;

        // Power-up
        #2019 rst_n = 1'b1;
        expect_strobe("power-up");

        // Pump-down, the coarse phase
        wait_us(3.037);
        reset_for("pump-down", 330);
        expect_strobe("pump-down");

        // Approach: the first decision at the set point has coarse low
        wait (strobe === 1'b1 && coarse === 1'b0);
        #237;
        reset_for("approach", 170);
        expect_strobe("approach");

        // Regulation
        expect_ok("after approach");
        wait_us(5.311);
        reset_for("regulation", 420);
        expect_ok("after regulation");

        // In a pump pulse, 20 ns after it rises
        wait_us(3.0);
        @(posedge pump_clk);
        #20;
        reset_for("pump pulse", 260);
        expect_ok("after pump pulse");

        // On the clock edge that raises strobe, then inside the strobe
        wait_us(3.0);
        @(posedge strobe);
        reset_for("strobe rise", 200);
        expect_ok("after strobe rise");
        wait_us(3.0);
        @(posedge strobe);
        #30;
        reset_for("strobe high", 140);
        expect_ok("after strobe high");

        // On the sampling edge
        wait_us(3.0);
        @(posedge strobe);
        @(posedge clk);
        reset_for("sampling edge", 300);
        expect_ok("after sampling edge");

        // A glitch between clock edges, and a release on a rising edge
        wait_us(3.0);
        @(negedge clk);
        #13;
        reset_for("short glitch", 3);
        expect_ok("after short glitch");
        wait_us(3.0);
        @(negedge clk);
        #17;
        reset_for("release on a clock rise", 433);
        expect_ok("after release on a clock rise");

        // Held while VBB decays, with ref_good low across the release
        wait_us(3.0);
        ref_good = 1'b0;
        #(2 * PERIOD + 20);
        reset_for("long, ref_good low", 30000);
        wait_us(4.0);
        ref_good = 1'b1;
        expect_ok("after ref_good");
        wait_us(5.0);

        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
