// -----------------------------------------------------------------------------
//  burst_ctrl_tb.sv   burst_ctrl around the analog top model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module burst_ctrl_tb;

    // -------------------------------------------------------------------------
    //  Constants
    // -------------------------------------------------------------------------

    localparam int  HALF         = 50;
    localparam int  PERIOD       = 100;
    localparam int  LOOK_BACK    = 7;
    localparam int  OK_SAMPLES   = 8;
    localparam int  PATIENCE     = 8;
    localparam int  BURST_FIRST  = 2;
    localparam int  BURST_STEP   = 2;
    localparam int  BURST_FINE   = 4;
    localparam int  BURST_LAST   = 10;
    localparam real BAND_HIGH    = -1.35;
    localparam real BAND_LOW     = -1.65;
    localparam real VREF         = 0.75;
    localparam real HEAVY_LOAD   = 300e-9;
    localparam real OVERLOAD     = 2e-6;
    localparam int  OK_WAIT_US   = 60;
    localparam int  SHORT_LOSSES = 24;
    localparam int  MESSAGES     = 40;

    typedef enum {PUMPDOWN, APPROACH, REGULATE} phase_t;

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

    // Rising edges at 50 ns + k * 100 ns
    always #HALF clk = ~clk;

    function automatic int edge_index();
        return int'(($time - HALF) / PERIOD);
    endfunction

    // -------------------------------------------------------------------------
    //  Failure count
    // -------------------------------------------------------------------------

    int failures = 0;
    bit checking = 1'b0;
    bit steady   = 1'b0;
    bit overload = 1'b0;

    task automatic fail(input string message);
        failures++;
        if (failures <= MESSAGES)
            $display("FAIL %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    function automatic bit vbb_in_band();
        return vbb >= BAND_LOW && vbb <= BAND_HIGH;
    endfunction

    // -------------------------------------------------------------------------
    //  Expected controller
    // -------------------------------------------------------------------------

    // The two-flop synchronisers of rst_n and ref_good, as the controller
    // sees them. An edge is active when both have passed, and the controller
    // acts on it from its registers.
    logic [1:0] release_seen = 2'b00;
    logic [1:0] good_seen    = 2'b00;
    int         active_edges = 0;
    int         latest_edge  = -1;
    int         active_at [0:7];

    phase_t phase_expected;
    int     approach_zeros;
    int     next_burst;
    bit     hold_expected;
    bit     armed_expected;
    int     set_point_index;
    int     last_one;
    int     in_band_run;
    logic   strobe_expected = 1'b0;
    logic   coarse_expected = 1'b0;
    logic   ok_expected     = 1'b0;

    // Burst windows, from the edge after a sample to the next sample
    bit     window_open     = 1'b0;
    int     window_expected = 0;
    bit     window_twice    = 1'b0;
    int     window_start    = 0;
    int     pulses          = 0;
    int     windows_checked = 0;
    int     burst_seen [0:BURST_LAST];
    int     twice_seen      = 0;
    int     samples         = 0;

    bit     sample_now      = 1'b0;
    int     burst_now       = 0;
    bit     twice_now       = 1'b0;
    bit     active_now      = 1'b0;

    task automatic restart_expected();
        phase_expected  = PUMPDOWN;
        approach_zeros  = 0;
        next_burst      = BURST_FIRST + BURST_STEP;
        hold_expected   = 1'b0;
        armed_expected  = 1'b0;
        set_point_index = 0;
        last_one        = -LOOK_BACK - 1;
        in_band_run     = 0;
        ok_expected     = 1'b0;
        active_edges    = 0;
    endtask

    // Burst length after one more 0
    function automatic int grown(input int length);
        if (length < BURST_FINE)
            return length + 1;
        return (length + BURST_STEP > BURST_LAST) ? BURST_LAST : length + BURST_STEP;
    endfunction

    // One decision of the design table: the burst that follows it, whether
    // that is the second two-clock burst after a 1, the phase, and the band
    // rule for vbb_ok.
    task automatic decide(input logic decision, output int burst, output bit twice);
        bit in_band;

        twice = 1'b0;

        if (phase_expected != PUMPDOWN) begin
            set_point_index++;
            in_band = decision ? armed_expected : (set_point_index - last_one <= LOOK_BACK);
            if (decision)
                last_one = set_point_index;
            if (phase_expected == REGULATE && !decision)
                armed_expected = 1'b1;
            in_band_run = in_band ? in_band_run + 1 : 0;
            ok_expected = (in_band_run >= OK_SAMPLES);
        end

        case (phase_expected)
            PUMPDOWN: begin
                burst = decision ? 0 : 8;
                if (decision)
                    phase_expected = APPROACH;
            end
            APPROACH: begin
                if (decision) begin
                    burst          = 0;
                    next_burst     = BURST_FIRST;
                    hold_expected  = 1'b1;
                    phase_expected = REGULATE;
                end else if (approach_zeros < PATIENCE) begin
                    burst          = BURST_FIRST;
                    approach_zeros++;
                end else begin
                    burst          = next_burst;
                    next_burst     = grown(next_burst);
                end
            end
            default: begin
                if (decision) begin
                    burst         = 0;
                    next_burst    = BURST_FIRST;
                    hold_expected = 1'b1;
                end else if (hold_expected) begin
                    burst         = next_burst;
                    hold_expected = 1'b0;
                end else begin
                    twice         = (next_burst == BURST_FIRST);
                    burst         = next_burst;
                    next_burst    = grown(next_burst);
                end
            end
        endcase
    endtask

    initial begin
        restart_expected();
        for (int i = 0; i < 8; i++)
            active_at[i] = -1;
        for (int i = 0; i <= BURST_LAST; i++)
            burst_seen[i] = 0;
    end

    // Values before the edge, as the controller's flops take them
    always @(posedge clk) begin
        int position;

        latest_edge = edge_index();
        active_now  = release_seen[1] && good_seen[1];
        sample_now  = 1'b0;

        if (active_now) begin
            active_at[latest_edge % 8] = latest_edge;
            active_edges++;
            position = (active_edges + 8) % 10;
            coarse_expected = (phase_expected == PUMPDOWN) && (position == 9 || position == 0);
            if (position == 1) begin
                sample_now = 1'b1;
                samples++;
                decide(below, burst_now, twice_now);
            end
            strobe_expected = (position == 0);
        end else begin
            restart_expected();
            strobe_expected = 1'b0;
            coarse_expected = 1'b0;
        end

        release_seen = rst_n ? {release_seen[0], 1'b1} : 2'b00;
        good_seen    = rst_n ? {good_seen[0], ref_good} : 2'b00;
    end

    always @(negedge rst_n) begin
        release_seen = 2'b00;
        good_seen    = 2'b00;
        if (latest_edge >= 0)
            active_at[latest_edge % 8] = -1;
    end

    // -------------------------------------------------------------------------
    //  Cycle checks
    // -------------------------------------------------------------------------

    // $isunknown of a concatenation reads 1 in Icarus 13, so unknown
    // outputs are found through the reduction instead.
    always @(negedge clk) begin
        if (checking) begin
            if ((^{pump_clk, strobe, coarse, vbb_ok}) === 1'bx)
                fail($sformatf("unknown output: pump_clk %b strobe %b coarse %b vbb_ok %b",
                               pump_clk, strobe, coarse, vbb_ok));
            if (strobe !== strobe_expected)
                fail($sformatf("strobe %b, expected %b", strobe, strobe_expected));
            if (coarse !== coarse_expected)
                fail($sformatf("coarse %b, expected %b", coarse, coarse_expected));
            if (vbb_ok !== ok_expected)
                fail($sformatf("vbb_ok %b, expected %b by the band rule", vbb_ok, ok_expected));
            if (vbb_ok === 1'b1 && !vbb_in_band() && !overload)
                fail($sformatf("vbb_ok high with VBB at %0.3f V", vbb));
        end

        // A window closes at the negedge after the next sample, so that a
        // pulse on the sampling edge itself still counts in it.
        if (!active_now) begin
            window_open     = 1'b1;
            window_expected = 0;
            window_start    = pulses;
        end else if (sample_now) begin
            if (window_open && checking) begin
                windows_checked++;
                if (pulses - window_start != window_expected)
                    fail($sformatf("%0d pump pulses after a decision, expected %0d",
                                   pulses - window_start, window_expected));
                else if (window_expected <= BURST_LAST) begin
                    burst_seen[window_expected]++;
                    twice_seen += window_twice;
                end
            end
            window_open     = 1'b1;
            window_expected = burst_now;
            window_twice    = twice_now;
            window_start    = pulses;
        end
    end

    // pump_clk rises only on a clock rise after an active edge, and falls
    // only with the clock, so it has no glitch and stops low.
    always @(pump_clk) begin
        if (checking) begin
            if (pump_clk === 1'b1) begin
                pulses++;
                if (clk !== 1'b1 || $time % PERIOD != HALF)
                    fail("pump_clk rises away from a clock rise");
                else if (active_at[(edge_index() + 7) % 8] != edge_index() - 1)
                    fail("pump_clk pulse without an enable from an active edge");
            end else if (pump_clk === 1'b0) begin
                if (clk !== 1'b0 || $time % PERIOD != 0)
                    fail("pump_clk falls away from a clock fall");
            end else begin
                fail($sformatf("pump_clk %b", pump_clk));
            end
        end
    end

    // -------------------------------------------------------------------------
    //  vbb_ok against VBB
    // -------------------------------------------------------------------------

    int  ok_rises = 0;
    int  ok_falls = 0;

    always @(vbb_ok) begin
        if (checking && vbb_ok === 1'b1) begin
            ok_rises++;
            if (!vbb_in_band())
                fail($sformatf("vbb_ok rises with VBB at %0.3f V, outside the band", vbb));
        end else if (checking && vbb_ok === 1'b0) begin
            ok_falls++;
            if (steady)
                fail($sformatf("vbb_ok falls in steady regulation, VBB %0.3f V, load %0.0f nA",
                               vbb, iload * 1e9));
        end
    end

    // -------------------------------------------------------------------------
    //  Scenarios
    // -------------------------------------------------------------------------

    task automatic wait_us(input real microseconds);
        #(microseconds * 1000.0);
    endtask

    // Back to 20 ns after a falling clock edge
    task automatic align();
        #((PERIOD + 20 - $time % PERIOD) % PERIOD);
    endtask

    // Waits for vbb_ok, at most OK_WAIT_US, and gives the wait in us
    task automatic expect_ok(input string scenario, output real waited);
        real started;

        started = $realtime;
        waited  = -1.0;
        fork : waiting
            begin
                wait (vbb_ok === 1'b1);
                waited = ($realtime - started) / 1000.0;
            end
            begin
                wait_us(OK_WAIT_US);
                fail($sformatf("%s: vbb_ok not up within %0d us, VBB %0.3f V",
                               scenario, OK_WAIT_US, vbb));
            end
        join_any
        disable waiting;
        align();
    endtask

    // Every stimulus change falls 20 ns after a falling clock edge, away from
    // the edges that the checks sample on.
    task automatic report_ok(input string scenario);
        real waited;

        expect_ok(scenario, waited);
        if (waited >= 0.0)
            $display("logic: %s, vbb_ok up %0.2f us later with VBB %0.3f V", scenario, waited, vbb);
    endtask

    initial begin
        real waited;
        real shortest;
        real longest;

        vref     = 0.0;
        iload    = 0.0;
        ref_good = 1'b0;
        #1 rst_n = 1'b0;
        #119 checking = 1'b1;

        // Reference rising after reset release, ref_good once it has settled
        #1900 rst_n = 1'b1;
        for (int step = 1; step <= 1980; step++) begin
            #(PERIOD);
            vref = VREF * step / 1980.0;
        end
        wait_us(5);
        $display("logic: reference settled with VBB at %0.3f V, ref_good rises", vbb);
        ref_good = 1'b1;
        report_ok("reference rising after reset release");

        // Load steps and steady regulation at 300 nA
        wait_us(40);
        steady = 1'b1;
        iload  = HEAVY_LOAD;
        wait_us(400);
        iload  = 0.0;
        wait_us(100);
        steady = 1'b0;

        // A load beyond the specified range grows the bursts to ten clocks.
        // vbb_ok then lags VBB out of the band by up to eight samples, which
        // the band rule allows, so that check rests until the load is back.
        overload = 1'b1;
        iload    = OVERLOAD;
        wait_us(20);
        iload    = 0.0;
        wait_us(10);
        overload = 1'b0;
        report_ok("overload removed");
        wait_us(20);

        // Reference lost in regulation and restored
        ref_good = 1'b0;
        vref     = 0.6;
        wait_us(30);
        vref     = VREF;
        wait_us(5);
        ref_good = 1'b1;
        report_ok("reference restored");
        wait_us(50);

        // Short losses of the reference with no load. Each restart lands VBB
        // somewhere within a two-clock step below the set point, and a deep
        // landing gives several decisions of 1 in a row before the first 0.
        shortest = OK_WAIT_US;
        longest  = 0.0;
        for (int loss = 0; loss < SHORT_LOSSES; loss++) begin
            ref_good = 1'b0;
            wait_us(2.0 + 0.37 * loss);
            ref_good = 1'b1;
            expect_ok($sformatf("short reference loss %0d", loss + 1), waited);
            if (waited >= 0.0 && waited < shortest)
                shortest = waited;
            if (waited > longest)
                longest = waited;
            wait_us(15);
        end
        $display("logic: %0d short reference losses, vbb_ok up %0.2f to %0.2f us later",
                 SHORT_LOSSES, shortest, longest);

        // Reset held until VBB has decayed, then power-up at 300 nA
        iload = HEAVY_LOAD;
        rst_n = 1'b0;
        wait_us(300);
        rst_n = 1'b1;
        report_ok("restart at 300 nA");
        wait_us(10);
        steady = 1'b1;
        wait_us(400);
        steady = 1'b0;

        // Every check must have had work to do
        if (windows_checked < 1000)
            fail($sformatf("only %0d burst windows checked", windows_checked));
        if (burst_seen[0] == 0)
            fail("no decision without a burst checked");
        for (int length = BURST_FIRST; length < BURST_LAST; length = grown(length))
            if (burst_seen[length] == 0)
                fail($sformatf("no burst of %0d clocks checked", length));
        if (burst_seen[BURST_LAST] == 0)
            fail($sformatf("no burst of %0d clocks checked", BURST_LAST));
        if (twice_seen == 0)
            fail("no second two-clock burst after a 1 checked");
        if (ok_rises < SHORT_LOSSES + 3)
            fail($sformatf("vbb_ok rose %0d times in %0d starts", ok_rises, SHORT_LOSSES + 3));

        $display("logic: %0d decisions, %0d burst windows checked, vbb_ok rose %0d and fell %0d times",
                 samples, windows_checked, ok_rises, ok_falls);
        $display("logic: bursts checked by length 0 %0d, 2 %0d, 3 %0d, 4 %0d, 6 %0d, 8 %0d, 10 %0d",
                 burst_seen[0], burst_seen[2], burst_seen[3], burst_seen[4], burst_seen[6], burst_seen[8],
                 burst_seen[10]);
        $display("logic: second two-clock bursts after a 1 checked %0d", twice_seen);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
