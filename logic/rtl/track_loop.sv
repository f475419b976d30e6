// ==============================================================================
// track_loop.sv  Track sampler votes and common line loop
// ==============================================================================

`timescale 1ns/1ps

module track_loop (
    input  logic       clk_sample,
    input  logic       rst_sample_n,
    input  logic       track_sample,

    input  logic       clk_word,
    input  logic       rst_word_n,
    input  logic       load,
    input  logic [6:0] load_code,
    input  logic       changed,
    input  logic       hold,
    input  logic       falling,
    output logic [6:0] common_code,
    output logic       vote_clean,
    output logic       vote_high,
    output logic       at_limit
);

    // 16 samples a vote, so that a step follows about every 0.2 us
    localparam int VOTE_LOG2 = 4;

    localparam logic [VOTE_LOG2:0] HALF_VOTES = (VOTE_LOG2+1)'(1 << (VOTE_LOG2 - 1));

    logic                 vote_valid;
    logic                 window_clean;
    logic [VOTE_LOG2:0]   vote_count;
    logic                 vote_tie;
    logic                 step;
    logic                 step_up;

    // ---------------------------------------------------------------------------
    // Votes
    // ---------------------------------------------------------------------------

    // Every code change, of either line, restarts the vote window.
    sample_window #(.LOG2(VOTE_LOG2)) window (
        .clk_sample   (clk_sample),
        .rst_sample_n (rst_sample_n),
        .sample       (track_sample),
        .clk_word     (clk_word),
        .rst_word_n   (rst_word_n),
        .restart      (load || changed || step),
        .valid        (vote_valid),
        .clean        (window_clean),
        .count        (vote_count)
    );

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            vote_clean <= 1'b0;
            vote_high  <= 1'b0;
            vote_tie   <= 1'b0;
        end else begin
            vote_clean <= vote_valid && window_clean && !load && !changed && !step;
            if (vote_valid) begin
                vote_high <= vote_count > HALF_VOTES;
                vote_tie  <= vote_count == HALF_VOTES;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Common line loop
    // ---------------------------------------------------------------------------

    // Sampling before a rising edge reads low and before a falling edge reads
    // high. Either way the common line needs more delay.
    assign step_up  = vote_high == falling;
    assign step     = vote_clean && hold && !vote_tie
                      && (step_up ? common_code != 7'd127 : common_code != 7'd0);
    assign at_limit = common_code == 7'd0 || common_code == 7'd127;

    // One code a step, the only step for which the common line is checked
    // against extra or missing edges.
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            common_code <= 7'd64;
        end else if (load) begin
            common_code <= load_code;
        end else if (step) begin
            common_code <= step_up ? common_code + 7'd1 : common_code - 7'd1;
        end
    end

endmodule
