// ==============================================================================
// track_loop.sv  Track sampler votes and common line loop
// ==============================================================================

`timescale 1ns/1ps

module track_loop (
    input  logic       clk_sample,
    input  logic       rst_sample_n,
    input  logic       track_sample,
    input  logic       quad_sample,

    input  logic       clk_word,
    input  logic       rst_word_n,
    input  logic       load,
    input  logic [6:0] load_code,
    input  logic       changed,
    input  logic       hold,
    input  logic       falling,
    input  logic       quad_early,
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
    logic                 vote_up;

    logic                 unwrap_run;
    logic [2:0]           sample_controls;
    logic [1:0]           edge_samples;
    logic                 main_last;
    logic                 crossed;
    logic                 crossed_rising;
    logic                 crossed_later;
    logic signed [2:0]    half;
    logic signed [2:0]    half_next;
    logic [1:0]           far;
    logic                 far_late;
    logic                 far_early;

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
    // Half periods from the held edge, clk_sample domain
    // ---------------------------------------------------------------------------

    // A supply edge can move the path by half a period between two votes, and
    // the track sampler alone then reads the far edge as its own. The quadrature
    // sampler, 133 to 223 ps off, tells at each change of the track
    // sampler which edge was crossed and so which way, and the count of half
    // periods keeps the held edge through the jump. A load or a new track
    // code jumps the sampling point instead of moving it, so the count starts
    // again from the track sampler after the next clean vote.
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n)                   unwrap_run <= 1'b0;
        else if (!hold || load || changed) unwrap_run <= 1'b0;
        else if (vote_clean)               unwrap_run <= 1'b1;
    end

    synchronizer #(.WIDTH(3)) control_sync (
        .clk   (clk_sample),
        .rst_n (rst_sample_n),
        .d     ({unwrap_run, falling, quad_early}),
        .q     (sample_controls)
    );

    synchronizer #(.WIDTH(2)) edge_sync (
        .clk   (clk_sample),
        .rst_n (rst_sample_n),
        .d     ({track_sample, quad_sample}),
        .q     (edge_samples)
    );

    // The quadrature sample lies after the track sample unless quad_early,
    // so at a rising edge it reads high.
    assign crossed        = edge_samples[1] != main_last;
    assign crossed_rising = edge_samples[0] ^ sample_controls[0];
    assign crossed_later  = crossed_rising ? edge_samples[1] : !edge_samples[1];

    always_comb begin
        half_next = half;
        if (crossed) begin
            if (crossed_later && half != 3'sd3)        half_next = half + 3'sd1;
            else if (!crossed_later && half != -3'sd4) half_next = half - 3'sd1;
        end
    end

    always_ff @(posedge clk_sample or negedge rst_sample_n) begin
        if (!rst_sample_n) begin
            main_last <= 1'b0;
            half      <= '0;
        end else begin
            main_last <= edge_samples[1];

            // Own edges lie between half -1 and 0, and every second boundary
            // from there. A crossing of the wrong kind means a missed one, so
            // the count starts again from the track sampler.
            if (!sample_controls[2]
                || (crossed && ((crossed_rising ^ sample_controls[1])
                                != ((crossed_later ? half + 3'sd1 : half) % 2 == 0))))
                half <= (edge_samples[1] ^ sample_controls[1]) ? 3'sd0 : -3'sd1;
            else
                half <= half_next;
        end
    end

    synchronizer #(.WIDTH(2)) far_sync (
        .clk   (clk_word),
        .rst_n (rst_word_n),
        .d     ({half >= 3'sd1, half <= -3'sd2}),
        .q     (far)
    );

    assign far_late  = far[1] && unwrap_run;
    assign far_early = far[0] && unwrap_run;

    // ---------------------------------------------------------------------------
    // Common line loop
    // ---------------------------------------------------------------------------

    // Sampling before a rising edge reads low and before a falling edge reads
    // high. Either way the common line needs more delay. Past the far edge the
    // loop walks back through it, whatever the vote.
    assign vote_up  = vote_high == falling;
    assign step_up  = far_late ? 1'b0 : far_early ? 1'b1 : vote_up;
    assign step     = vote_clean && hold && (!vote_tie || far_late || far_early)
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
