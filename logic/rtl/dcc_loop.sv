// ==============================================================================
// dcc_loop.sv  Duty estimate, DAC code search and background loop
// ==============================================================================

`timescale 1ns/1ps

module dcc_loop #(
    parameter int ESTIMATE_LOG2 = 14
) (
    input  logic        clk_sample,
    input  logic        rst_sample_n,
    input  logic        dcc_sample,

    input  logic        clk_word,
    input  logic        rst_word_n,
    input  logic        search_start,
    input  logic        halt,
    input  logic        background,
    output logic [6:0]  code,
    output logic        search_done,
    output logic [15:0] estimate,
    output logic        clean_valid,
    output logic        in_band,
    output logic        invalid,
    output logic        at_limit
);

    // ---------------------------------------------------------------------------
    // Duty thresholds, 65536 times the fraction
    // ---------------------------------------------------------------------------

    localparam logic [15:0] HALF       = 16'd32768;
    localparam logic [15:0] STEP_LOW   = 16'd32604;   // 49.75 %
    localparam logic [15:0] STEP_HIGH  = 16'd32932;   // 50.25 %
    localparam logic [15:0] BAND_LOW   = 16'd30802;   // 47 %
    localparam logic [15:0] BAND_HIGH  = 16'd34734;   // 53 %
    localparam logic [15:0] VALID_LOW  = 16'd16384;   // 25 %
    localparam logic [15:0] VALID_HIGH = 16'd49152;   // 75 %

    logic [ESTIMATE_LOG2:0] estimate_count;
    logic                   estimate_valid;
    logic                   estimate_clean;
    logic [16:0]            estimate_scaled;
    logic                   estimate_invalid;
    logic                   restart;
    logic                   searching;
    logic [2:0]             bit_index;
    logic                   above_last;
    logic                   below_last;

    // ---------------------------------------------------------------------------
    // Estimate
    // ---------------------------------------------------------------------------

    // The window restarts at every code change, and a window begun before the
    // change arrives marked as not clean.
    sample_window #(.LOG2(ESTIMATE_LOG2)) window (
        .clk_sample   (clk_sample),
        .rst_sample_n (rst_sample_n),
        .sample       (dcc_sample),
        .clk_word     (clk_word),
        .rst_word_n   (rst_word_n),
        .restart      (restart),
        .valid        (estimate_valid),
        .clean        (estimate_clean),
        .count        (estimate_count)
    );

    assign estimate_scaled  = 17'(estimate_count) << (16 - ESTIMATE_LOG2);
    assign estimate_invalid = estimate < VALID_LOW || estimate > VALID_HIGH;
    assign in_band          = estimate >= BAND_LOW && estimate <= BAND_HIGH;
    assign invalid          = clean_valid && estimate_invalid;
    assign at_limit         = code == 7'd0 || code == 7'd127;

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            estimate    <= '0;
            clean_valid <= 1'b0;
        end else begin
            clean_valid <= estimate_valid && estimate_clean && !restart;
            if (estimate_valid)
                estimate <= estimate_scaled[16] ? 16'hFFFF : estimate_scaled[15:0];
        end
    end

    // ---------------------------------------------------------------------------
    // Search and background steps
    // ---------------------------------------------------------------------------

    assign restart = search_start || (clean_valid && searching)
                     || (clean_valid && background && !searching && !estimate_invalid
                         && ((estimate > STEP_HIGH && above_last && code != 7'd0)
                             || (estimate < STEP_LOW && below_last && code != 7'd127)));

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            code        <= 7'd64;
            searching   <= 1'b0;
            bit_index   <= 3'd6;
            search_done <= 1'b0;
            above_last  <= 1'b0;
            below_last  <= 1'b0;
        end else begin
            search_done <= 1'b0;

            if (search_start) begin
                code       <= 7'd64;
                bit_index  <= 3'd6;
                searching  <= 1'b1;
                above_last <= 1'b0;
                below_last <= 1'b0;
            end else if (halt) begin
                searching  <= 1'b0;
            end else if (clean_valid && searching) begin
                if (estimate > HALF) code[bit_index] <= 1'b0;
                if (bit_index == 3'd0) begin
                    searching   <= 1'b0;
                    search_done <= 1'b1;
                end else begin
                    code[bit_index - 3'd1] <= 1'b1;
                    bit_index              <= bit_index - 3'd1;
                end

            // one step after two estimates on the same side of the band
            end else if (clean_valid && background) begin
                if (estimate_invalid) begin
                    above_last <= 1'b0;
                    below_last <= 1'b0;
                end else if (estimate > STEP_HIGH) begin
                    above_last <= !above_last;
                    below_last <= 1'b0;
                    if (above_last && code != 7'd0) code <= code - 7'd1;
                end else if (estimate < STEP_LOW) begin
                    below_last <= !below_last;
                    above_last <= 1'b0;
                    if (below_last && code != 7'd127) code <= code + 7'd1;
                end else begin
                    above_last <= 1'b0;
                    below_last <= 1'b0;
                end
            end
        end
    end

endmodule
