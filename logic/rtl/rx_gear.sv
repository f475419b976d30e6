// ==============================================================================
// rx_gear.sv  Demux words to aligned 16-bit words
// ==============================================================================

`timescale 1ns/1ps

module rx_gear (
    input  logic        rst_n,

    input  logic        rx_clk,
    input  logic [7:0]  rx_data,

    input  logic        clk_word,
    input  logic        rst_word_n,
    input  logic        fifo_reset,
    input  logic        swap,
    input  logic [3:0]  slip,
    input  logic [1:0]  delay,
    output logic [15:0] nominal,
    output logic [15:0] swapped,
    output logic        ordered_valid,
    output logic [15:0] word,
    output logic        word_valid
);

    logic        rx_reset_in_n;
    logic        rst_rx_n;
    logic [7:0]  captured;
    logic [7:0]  byte_previous;
    logic        half;
    logic [15:0] raw;
    logic        raw_valid;
    logic [15:0] raw_previous;
    logic [15:0] nominal_previous;
    logic [31:0] stream;
    logic [15:0] aligned;
    logic        aligned_valid;
    logic [15:0] delayed [3];
    logic [2:0]  delayed_valid;

    // ---------------------------------------------------------------------------
    // Receive clock side
    // ---------------------------------------------------------------------------

    // fifo_reset comes from a clk_word flop and is held for many words, so it
    // asserts the write side at once and is released through this domain's own
    // synchroniser.
    assign rx_reset_in_n = rst_n & ~fifo_reset;

    reset_sync rx_reset (
        .clk        (rx_clk),
        .rst_n      (rx_reset_in_n),
        .rst_sync_n (rst_rx_n)
    );

    always_ff @(negedge rx_clk or negedge rst_rx_n) begin
        if (!rst_rx_n) captured <= '0;
        else           captured <= rx_data;
    end

    always_ff @(posedge rx_clk or negedge rst_rx_n) begin
        if (!rst_rx_n) begin
            half          <= 1'b0;
            byte_previous <= '0;
        end else begin
            half          <= ~half;
            byte_previous <= captured;
        end
    end

    gray_fifo #(.WIDTH(16)) fifo (
        .write_clk    (rx_clk),
        .write_rst_n  (rst_rx_n),
        .write_enable (half),
        .write_data   ({captured, byte_previous}),
        .read_clk     (clk_word),
        .read_rst_n   (rst_word_n),
        .read_clear   (fifo_reset),
        .read_valid   (raw_valid),
        .read_data    (raw)
    );

    // ---------------------------------------------------------------------------
    // Time order
    // ---------------------------------------------------------------------------

    // Bit 2k is the even slicer and bit 2k+1 the odd one. Nominally the odd
    // bit of a pair arrives first. The swapped order puts the even bit first,
    // which is the demux order itself.
    assign nominal          = ((raw >> 1) & 16'h5555) | ((raw << 1) & 16'hAAAA);
    assign swapped          = raw;
    assign nominal_previous = ((raw_previous >> 1) & 16'h5555) | ((raw_previous << 1) & 16'hAAAA);
    assign ordered_valid    = raw_valid;

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n)     raw_previous <= '0;
        else if (raw_valid)  raw_previous <= raw;
    end

    // ---------------------------------------------------------------------------
    // Bit slip and word delay
    // ---------------------------------------------------------------------------

    assign stream = swap ? {raw, raw_previous} : {nominal, nominal_previous};

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            aligned       <= '0;
            aligned_valid <= 1'b0;
            for (int i = 0; i < 3; i++) delayed[i] <= '0;
            delayed_valid <= '0;
            word          <= '0;
            word_valid    <= 1'b0;
        end else if (fifo_reset) begin
            aligned_valid <= 1'b0;
            delayed_valid <= '0;
            word_valid    <= 1'b0;
        end else begin
            aligned       <= 16'(stream >> slip);
            aligned_valid <= ordered_valid;
            delayed[0]    <= aligned;
            delayed[1]    <= delayed[0];
            delayed[2]    <= delayed[1];
            delayed_valid <= {delayed_valid[1:0], aligned_valid};
            case (delay)
                2'd0:    begin word <= aligned;    word_valid <= aligned_valid;    end
                2'd1:    begin word <= delayed[0]; word_valid <= delayed_valid[0]; end
                2'd2:    begin word <= delayed[1]; word_valid <= delayed_valid[1]; end
                default: begin word <= delayed[2]; word_valid <= delayed_valid[2]; end
            endcase
        end
    end

endmodule
