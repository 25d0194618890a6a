// -----------------------------------------------------------------------------
//  burst_ctrl.sv   comparator strobe, pump clock gating and vbb_ok
// -----------------------------------------------------------------------------

module burst_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic ref_good,
    input  logic below,
    output logic pump_clk,
    output logic strobe,
    output logic coarse,
    output logic vbb_ok
);

    // -------------------------------------------------------------------------
    //  Constants
    // -------------------------------------------------------------------------

    localparam logic [3:0] PERIOD_LAST  = 4'd9;
    localparam logic [3:0] COUNT_START  = PERIOD_LAST - 4'd1;
    localparam logic [3:0] BURST_FIRST  = 4'd2;
    localparam logic [3:0] BURST_STEP   = 4'd2;
    localparam logic [3:0] BURST_FINE   = 4'd4;
    localparam logic [3:0] BURST_LAST   = 4'd10;
    localparam logic [3:0] PATIENCE     = 4'd8;
    localparam logic [2:0] LOOK_BACK    = 3'd7;
    localparam logic [3:0] OK_SAMPLES   = 4'd8;

    // -------------------------------------------------------------------------
    //  Reset and reference synchronisers
    // -------------------------------------------------------------------------

    // rst_n clears the controller at once and is released on the second clock
    // edge after it rises. ref_good passes two flops as well. While it reads
    // 0 the controller is held in its reset state, so no decision against an
    // unsettled reference pumps VBB or arms vbb_ok, and its rise starts the
    // same pump-down as a reset release.
    logic [1:0] release_sync;
    logic [1:0] ref_sync;
    logic       reset_n;
    logic       run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_sync <= 2'b00;
            ref_sync     <= 2'b00;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            ref_sync     <= {ref_sync[0], ref_good};
        end
    end

    assign reset_n = release_sync[1];
    assign run     = ref_sync[1];

    // -------------------------------------------------------------------------
    //  Phases
    // -------------------------------------------------------------------------

    // PUMPDOWN runs the pump against the coarse threshold (about -1.38 V),
    // APPROACH takes two-clock bursts against the set point, and REGULATE
    // starts at the first below = 1 at the set point.
    typedef enum logic [1:0] {PUMPDOWN, APPROACH, REGULATE} phase_t;
    phase_t phase;

    // -------------------------------------------------------------------------
    //  Strobe sequencer
    // -------------------------------------------------------------------------

    // The count starts one short of its last value, so the first strobe
    // comes on the second active clock, behind a whole coarse lead, and
    // strobe always equals (count == 0).
    logic [3:0] count;
    logic [3:0] count_next;
    logic       sample;

    assign count_next = (count == PERIOD_LAST) ? 4'd0 : count + 4'd1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count  <= COUNT_START;
            strobe <= 1'b0;
        end else if (!run) begin
            count  <= COUNT_START;
            strobe <= 1'b0;
        end else begin
            count  <= count_next;
            strobe <= (count_next == 4'd0);
        end
    end

    // below is taken on the edge that ends the strobe clock
    assign sample = strobe;

    // The coarse threshold is raised from the clock before the strobe until
    // the sampling edge, so its step on the comparator has settled when the
    // strobe rises and the decision is latched before it falls.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            coarse <= 1'b0;
        else
            coarse <= run && (phase == PUMPDOWN) && (count_next == PERIOD_LAST || count_next == 4'd0);
    end

    // -------------------------------------------------------------------------
    //  Burst length and pump enable
    // -------------------------------------------------------------------------

    // The enable set on one edge passes the pump clock pulse of the next.
    // A burst of N pulses therefore loads N - 1 into the remaining count.
    // In PUMPDOWN the pump rests over the strobe and sampling clocks, so no
    // pulse lands between a decision and its effect.
    logic [3:0] burst_length;
    logic [3:0] burst_grown;
    logic       hold_length;
    logic [3:0] remaining;
    logic [3:0] patient;
    logic       enable;

    // Next length, one clock longer below BURST_FINE and two above
    assign burst_grown = (burst_length < BURST_FINE)   ? burst_length + 4'd1 :
                         (burst_length == BURST_LAST)  ? BURST_LAST :
                                                         burst_length + BURST_STEP;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase        <= PUMPDOWN;
            burst_length <= BURST_FIRST;
            hold_length  <= 1'b0;
            remaining    <= 4'd0;
            patient      <= 4'd0;
            enable       <= 1'b0;
        end else if (!run) begin
            phase        <= PUMPDOWN;
            burst_length <= BURST_FIRST;
            hold_length  <= 1'b0;
            remaining    <= 4'd0;
            patient      <= 4'd0;
            enable       <= 1'b0;
        end else if (sample && below) begin
            if (phase == PUMPDOWN)
                phase    <= APPROACH;
            else
                phase    <= REGULATE;
            burst_length <= BURST_FIRST;
            hold_length  <= 1'b1;
            remaining    <= 4'd0;
            enable       <= 1'b0;
        end else if (phase == PUMPDOWN) begin
            enable       <= (count_next != PERIOD_LAST) && (count_next != 4'd0);
        end else if (sample) begin
            // Bursts hold at two clocks for the first decisions of APPROACH,
            // then run 4, 6, 8 and 10, so a light load lands within two
            // clocks of the set point and a heavy one still gets the pump.
            // In REGULATE the bursts after a 1 run 2, 2, 3, 4, 6, 8 and 10,
            // so a 0 that comparator noise reads at the set point steps VBB
            // through it by two clocks, not four.
            if (phase == APPROACH && patient != PATIENCE) begin
                patient      <= patient + 4'd1;
                burst_length <= BURST_FIRST + BURST_STEP;
                hold_length  <= 1'b0;
                remaining    <= BURST_FIRST - 4'd1;
            end else begin
                if (hold_length)
                    hold_length  <= 1'b0;
                else
                    burst_length <= burst_grown;
                remaining    <= burst_length - 4'd1;
            end
            enable       <= 1'b1;
        end else if (remaining != 4'd0) begin
            remaining    <= remaining - 4'd1;
            enable       <= 1'b1;
        end else begin
            enable       <= 1'b0;
        end
    end

    // Kit clock gate, so pump_clk never glitches and always stops low
    sky130_fd_sc_hd__dlclkp_1 pump_gate (
        .GCLK (pump_clk),
        .GATE (enable),
        .CLK  (clk)
    );

    // -------------------------------------------------------------------------
    //  Band detector and vbb_ok
    // -------------------------------------------------------------------------

    // Only decisions at the set point are band samples. Samples stay out of
    // band until below has read 1 and then 0 again in REGULATE, so a
    // power-up overshoot that reads 1 on every sample never raises vbb_ok.
    // quiet starts saturated, so a 0 before the first 1 is out of band too.
    logic       band_sample;
    logic       armed;
    logic [2:0] quiet;
    logic [3:0] in_band_run;
    logic       in_band;

    assign band_sample = sample && (phase != PUMPDOWN);
    assign in_band     = below ? armed : (quiet < LOOK_BACK);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            armed       <= 1'b0;
            quiet       <= LOOK_BACK;
            in_band_run <= 4'd0;
            vbb_ok      <= 1'b0;
        end else if (!run) begin
            armed       <= 1'b0;
            quiet       <= LOOK_BACK;
            in_band_run <= 4'd0;
            vbb_ok      <= 1'b0;
        end else if (band_sample) begin
            armed       <= armed || (phase == REGULATE && !below);
            quiet       <= below ? 3'd0 : (quiet == LOOK_BACK ? LOOK_BACK : quiet + 3'd1);
            if (in_band) begin
                in_band_run <= (in_band_run == OK_SAMPLES) ? OK_SAMPLES : in_band_run + 4'd1;
                vbb_ok      <= (in_band_run >= OK_SAMPLES - 4'd1);
            end else begin
                in_band_run <= 4'd0;
                vbb_ok      <= 1'b0;
            end
        end
    end

endmodule
