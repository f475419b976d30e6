// ==============================================================================
// tx_gear.sv  16-bit words to 8-bit gear words
// ==============================================================================

`timescale 1ns/1ps

module tx_gear #(
    parameter int LANES = 17
) (
    input  logic                clk_word,
    input  logic                rst_word_n,
    input  logic [16*LANES-1:0] words,

    input  logic                clk_tx,
    input  logic                rst_tx_n,
    output logic [8*LANES-1:0]  gears
);

    logic               word_phase;
    logic               phase_seen;
    logic [8*LANES-1:0] first_bytes;
    logic [8*LANES-1:0] second_bytes;
    logic [8*LANES-1:0] second_held;

    // ---------------------------------------------------------------------------
    // Word side
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) word_phase <= 1'b0;
        else             word_phase <= ~word_phase;
    end

    for (genvar i = 0; i < LANES; i++) begin : split
        assign first_bytes[8*i +: 8]  = words[16*i +: 8];
        assign second_bytes[8*i +: 8] = words[16*i+8 +: 8];
    end

    // ---------------------------------------------------------------------------
    // Gear side
    // ---------------------------------------------------------------------------

    // clk_tx is synchronous to clk_word, so words and word_phase are timed
    // paths and need no synchroniser. word_phase is seen to change on the
    // clk_tx edge midway through each word, where words has been stable for
    // 4 ns.
    always_ff @(posedge clk_tx or negedge rst_tx_n) begin
        if (!rst_tx_n) begin
            phase_seen  <= 1'b0;
            second_held <= '0;
            gears       <= '0;
        end else begin
            phase_seen <= word_phase;
            if (word_phase != phase_seen) begin
                second_held <= second_bytes;
                gears       <= first_bytes;
            end else begin
                gears       <= second_held;
            end
        end
    end

endmodule
