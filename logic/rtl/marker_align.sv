// ==============================================================================
// marker_align.sv  Word delay per lane to align the marker
// ==============================================================================

`timescale 1ns/1ps

module marker_align #(
    parameter int LANES = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               halt,
    input  logic [LANES-1:0]   lane_mask,
    input  logic [LANES-1:0]   marker_seen,
    output logic [2*LANES-1:0] delays,
    output logic               done,
    output logic               fail
);

    // The marker comes once in 8 words, so offsets of 4 to 7 from the first
    // lane seen are lanes 4 to 1 words early.
    localparam logic [3:0] VERIFY_WORDS = 4'd15;

    typedef enum logic [2:0] {IDLE, WAIT_FIRST, MEASURE, APPLY, VERIFY_WAIT, VERIFY} state_t;

    state_t            state;
    logic [3:0]        count;
    logic [LANES-1:0]  seen;
    logic [2:0]        offset [LANES];
    logic signed [2:0] latest;
    logic [LANES-1:0]  too_far;
    logic [LANES-1:0]  markers;

    assign markers = marker_seen & lane_mask;

    always_comb begin
        latest  = -3'sd4;
        too_far = '0;
        for (int i = 0; i < LANES; i++)
            if (lane_mask[i] && $signed(offset[i]) > latest) latest = $signed(offset[i]);
        for (int i = 0; i < LANES; i++)
            too_far[i] = lane_mask[i] && (4'(latest) - 4'($signed(offset[i]))) > 4'sd3;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state  <= IDLE;
            count  <= '0;
            seen   <= '0;
            delays <= '0;
            done   <= 1'b0;
            fail   <= 1'b0;
            for (int i = 0; i < LANES; i++) offset[i] <= '0;
        end else begin
            done <= 1'b0;
            fail <= 1'b0;

            if (start) begin
                state  <= WAIT_FIRST;
                delays <= '0;
                seen   <= '0;
                count  <= '0;
                for (int i = 0; i < LANES; i++) offset[i] <= '0;
            end else if (halt) begin
                state <= IDLE;
            end else begin
                case (state)
                    WAIT_FIRST: if (|markers) begin
                        seen  <= markers;
                        count <= 4'd1;
                        state <= MEASURE;
                    end

                    MEASURE: begin
                        for (int i = 0; i < LANES; i++) begin
                            if (markers[i] && !seen[i]) begin
                                seen[i]   <= 1'b1;
                                offset[i] <= count[2:0];
                            end
                        end
                        count <= count + 4'd1;
                        if (count == 4'd7) state <= APPLY;
                    end

                    APPLY: begin
                        if ((seen & lane_mask) != lane_mask || |too_far) begin
                            fail  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            for (int i = 0; i < LANES; i++)
                                delays[2*i +: 2] <= 2'(3'(latest) - offset[i]);
                            count <= '0;
                            state <= VERIFY_WAIT;
                        end
                    end

                    VERIFY_WAIT: begin
                        count <= count + 4'd1;
                        if (count == VERIFY_WORDS) begin
                            count <= '0;
                            state <= VERIFY;
                        end
                    end

                    // every lane must show the next marker in the same word
                    VERIFY: begin
                        count <= count + 4'd1;
                        if (|markers) begin
                            if (markers == lane_mask) done <= 1'b1;
                            else                      fail <= 1'b1;
                            state <= IDLE;
                        end else if (count == VERIFY_WORDS) begin
                            fail  <= 1'b1;
                            state <= IDLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
