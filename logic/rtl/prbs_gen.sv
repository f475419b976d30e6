// ==============================================================================
// prbs_gen.sv  PRBS7 word generator
// ==============================================================================

`timescale 1ns/1ps

module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] word
);

    // x^7 + x^6 + 1, bit 0 of a word first in time
    localparam logic [6:0] SEED = 7'h7F;

    logic [6:0]  history;
    logic [15:0] next_bits;

    function automatic logic [15:0] extend(input logic [6:0] start);
        logic [22:0] bits;
        bits[6:0] = start;
        for (int n = 7; n < 23; n++) bits[n] = bits[n-6] ^ bits[n-7];
        return bits[22:7];
    endfunction

    assign next_bits = extend(history);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= SEED;
            word    <= '0;
        end else begin
            history <= next_bits[15:9];
            word    <= next_bits;
        end
    end

endmodule
