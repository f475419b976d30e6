// ==============================================================================
// prbs_check.sv  Self-synchronising PRBS7 checker with ones count
// ==============================================================================

`timescale 1ns/1ps

module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] nominal,
    input  logic [15:0] swapped,
    input  logic        word_valid,
    input  logic        swap,
    input  logic        window_clear,
    input  logic        count_clear,
    input  logic        count_enable,
    output logic [1:0]  window_error,
    output logic [10:0] window_ones,
    output logic [15:0] error_count
);

    logic [6:0]  nominal_history;
    logic [6:0]  swapped_history;
    logic [22:0] nominal_bits;
    logic [22:0] swapped_bits;
    logic [15:0] nominal_mismatch;
    logic [15:0] swapped_mismatch;
    logic [4:0]  word_errors;
    logic [4:0]  word_ones;
    logic [16:0] error_sum;
    logic [11:0] ones_sum;

    // ---------------------------------------------------------------------------
    // Prediction from the received bits
    // ---------------------------------------------------------------------------

    // x^7 + x^6 + 1 on each interleaving, bit 0 first in time
    assign nominal_bits     = {nominal, nominal_history};
    assign swapped_bits     = {swapped, swapped_history};
    assign nominal_mismatch = nominal_bits[22:7] ^ nominal_bits[16:1] ^ nominal_bits[15:0];
    assign swapped_mismatch = swapped_bits[22:7] ^ swapped_bits[16:1] ^ swapped_bits[15:0];
    assign word_errors      = 5'($countones(swap ? swapped_mismatch : nominal_mismatch));
    assign word_ones        = 5'($countones(nominal));
    assign error_sum        = {1'b0, error_count} + 17'(word_errors);
    assign ones_sum         = {1'b0, window_ones} + 12'(word_ones);

    // ---------------------------------------------------------------------------
    // Window and error counts
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nominal_history <= '0;
            swapped_history <= '0;
            window_error    <= '0;
            window_ones     <= '0;
            error_count     <= '0;
        end else begin
            if (word_valid) begin
                nominal_history <= nominal[15:9];
                swapped_history <= swapped[15:9];
            end

            if (window_clear) begin
                window_error <= '0;
                window_ones  <= '0;
            end else if (word_valid) begin
                window_error <= window_error | {|swapped_mismatch, |nominal_mismatch};
                window_ones  <= ones_sum[11] ? 11'h7FF : ones_sum[10:0];
            end

            if (count_clear)
                error_count <= '0;
            else if (count_enable && word_valid)
                error_count <= error_sum[16] ? 16'hFFFF : error_sum[15:0];
        end
    end

endmodule
