// ==============================================================================
// word_align.sv  Even/odd swap and bit slip search
// ==============================================================================

`timescale 1ns/1ps

module word_align #(
    parameter logic [15:0] TRAINING_WORD = 16'h12B7,
    parameter logic [15:0] MARKER_WORD   = 16'hED48
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        halt,
    input  logic [15:0] word,
    input  logic        word_valid,
    output logic        swap,
    output logic [3:0]  slip,
    output logic        found,
    output logic        failed,
    output logic        marker_seen
);

    // two pipeline stages in rx_gear, and two words of margin
    localparam logic [2:0] SETTLE_WORDS = 3'd4;
    localparam logic [2:0] MATCH_WORDS  = 3'd4;

    typedef enum logic [1:0] {IDLE, SETTLE, CHECK} state_t;

    state_t     state;
    logic [2:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            count       <= '0;
            swap        <= 1'b0;
            slip        <= '0;
            found       <= 1'b0;
            failed      <= 1'b0;
            marker_seen <= 1'b0;
        end else begin
            marker_seen <= word_valid && word == MARKER_WORD;

            if (start) begin
                state  <= SETTLE;
                count  <= '0;
                swap   <= 1'b0;
                slip   <= '0;
                found  <= 1'b0;
                failed <= 1'b0;
            end else if (halt) begin
                state <= IDLE;
            end else begin
                case (state)
                    SETTLE: begin
                        count <= count + 3'd1;
                        if (count == SETTLE_WORDS - 3'd1) begin
                            count <= '0;
                            state <= CHECK;
                        end
                    end

                    // next candidate on the first word that differs
                    CHECK: if (word_valid) begin
                        if (word == TRAINING_WORD) begin
                            count <= count + 3'd1;
                            if (count == MATCH_WORDS - 3'd1) begin
                                found <= 1'b1;
                                state <= IDLE;
                            end
                        end else begin
                            count <= '0;
                            if (swap && slip == 4'd15) begin
                                failed <= 1'b1;
                                state  <= IDLE;
                            end else begin
                                {swap, slip} <= {swap, slip} + 5'd1;
                                state        <= SETTLE;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
