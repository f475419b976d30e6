// ==============================================================================
// duty_trim.sv  One-time duty trim of every lane
// ==============================================================================

`timescale 1ns/1ps

module duty_trim #(
    parameter int LANES         = 16,
    parameter int ESTIMATE_LOG2 = 14,
    parameter int SAMPLED_LANE  = 0
) (
    input  logic               clk_sample,
    input  logic               rst_sample_n,
    input  logic [LANES-1:0]   lane_sample,

    input  logic               clk_word,
    input  logic               rst_word_n,
    input  logic               clear,
    input  logic               start,
    input  logic               halt,
    output logic [4*LANES-1:0] codes,
    output logic [LANES-1:0]   failed,
    output logic               invalid,
    output logic               done,
    output logic               fail
);

    // ---------------------------------------------------------------------------
    // Duty thresholds, 65536 times the fraction
    // ---------------------------------------------------------------------------

    // The search compares with half a nominal trim step (0.35 %) above 50 %,
    // so that it ends on the code nearer 50 % rather than the one below. No
    // loop revisits the trim after training.
    localparam logic [16:0] DECIDE     = 17'd32883;   // 50.175 %
    localparam logic [16:0] BAND_LOW   = 17'd30802;   // 47 %
    localparam logic [16:0] BAND_HIGH  = 17'd34734;   // 53 %
    localparam logic [16:0] VALID_LOW  = 17'd16384;   // 25 %
    localparam logic [16:0] VALID_HIGH = 17'd49152;   // 75 %

    localparam logic [3:0]  MIDDLE     = 4'd8;

    logic             restart;
    logic             running;
    logic             confirming;
    logic [1:0]       bit_index;
    logic             step;
    logic [LANES-1:0] arrived;
    logic [LANES-1:0] high;
    logic [LANES-1:0] outside;
    logic [LANES-1:0] unusable;
    logic [LANES-1:0] seen;
    logic [LANES-1:0] above;
    logic [LANES-1:0] out_of_band;
    logic [LANES-1:0] failed_next;

    // ---------------------------------------------------------------------------
    // Estimate per lane
    // ---------------------------------------------------------------------------

    // Every window restarts at once on a code change, and a window begun
    // before the change arrives marked as not clean.
    for (genvar i = 0; i < LANES; i++) begin : lanes
        logic [ESTIMATE_LOG2:0] count;
        logic                   valid;
        logic                   clean;
        logic [16:0]            scaled;

        sample_window #(.LOG2(ESTIMATE_LOG2)) window (
            .clk_sample   (clk_sample),
            .rst_sample_n (rst_sample_n),
            .sample       (lane_sample[i]),
            .clk_word     (clk_word),
            .rst_word_n   (rst_word_n),
            .restart      (restart),
            .valid        (valid),
            .clean        (clean),
            .count        (count)
        );

        assign scaled      = 17'(count) << (16 - ESTIMATE_LOG2);
        assign arrived[i]  = running && valid && clean && !restart;
        assign high[i]     = scaled > DECIDE;
        assign outside[i]  = scaled < BAND_LOW || scaled > BAND_HIGH;
        assign unusable[i] = scaled < VALID_LOW || scaled > VALID_HIGH;
    end

    assign step        = running && &seen;
    assign restart     = start || step;
    assign failed_next = failed | (out_of_band & {LANES{confirming}});

    // ---------------------------------------------------------------------------
    // Estimates of one step
    // ---------------------------------------------------------------------------

    // An estimate outside 25 to 75 % fails its lane at once, as it raises
    // sampler_invalid in the DCC states.
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            seen        <= '0;
            above       <= '0;
            out_of_band <= '0;
            invalid     <= 1'b0;
        end else begin
            invalid <= |(arrived & unusable);
            if (restart || !running) begin
                seen <= '0;
            end else begin
                seen        <= seen | arrived;
                above       <= (above & ~arrived) | (arrived & high);
                out_of_band <= (out_of_band & ~arrived) | (arrived & (outside | unusable));
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Search from the MSB, then one confirming estimate
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            codes      <= {LANES{MIDDLE}};
            failed     <= '0;
            running    <= 1'b0;
            confirming <= 1'b0;
            bit_index  <= 2'd3;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            if (clear || start) begin
                codes      <= {LANES{MIDDLE}};
                failed     <= '0;
                running    <= start && !clear;
                confirming <= 1'b0;
                bit_index  <= 2'd3;
            end else if (halt) begin
                running    <= 1'b0;
            end else begin
                failed <= failed | (arrived & unusable);

                if (step && confirming) begin
                    failed  <= failed_next;
                    running <= 1'b0;
                    done    <= !(|failed_next);
                    fail    <= |failed_next;
                end else if (step) begin
                    for (int i = 0; i < LANES; i++) begin
                        // The DCC loop holds the sampled lane at 50 %. A trim
                        // there would only move the DAC code of the final
                        // search, and every other lane with it.
                        if (i != SAMPLED_LANE) begin
                            if (above[i]) codes[4*i + 32'(bit_index)] <= 1'b0;
                            if (bit_index != 2'd0) codes[4*i + 32'(bit_index) - 1] <= 1'b1;
                        end
                    end
                    if (bit_index == 2'd0) confirming <= 1'b1;
                    else                   bit_index  <= bit_index - 2'd1;
                end
            end
        end
    end

endmodule
