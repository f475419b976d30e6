// ==============================================================================
// gray_fifo.sv  Four-entry asynchronous FIFO with Gray pointers
// ==============================================================================

`timescale 1ns/1ps

module gray_fifo #(
    parameter int WIDTH = 16
) (
    input  logic             write_clk,
    input  logic             write_rst_n,
    input  logic             write_enable,
    input  logic [WIDTH-1:0] write_data,

    input  logic             read_clk,
    input  logic             read_rst_n,
    input  logic             read_clear,
    output logic             read_valid,
    output logic [WIDTH-1:0] read_data
);

    logic [WIDTH-1:0] memory [4];
    logic [2:0]       write_binary;
    logic [2:0]       write_gray;
    logic [2:0]       write_gray_seen;
    logic [2:0]       read_binary;
    logic             started;

    // ---------------------------------------------------------------------------
    // Write side
    // ---------------------------------------------------------------------------

    // Both clocks come from one source, so the writer never stalls and holds
    // no copy of the read pointer. The reader starts once the first entry is
    // seen and then reads every cycle, two to three words behind the writer,
    // which leaves at least one word before an entry is written again.
    always_ff @(posedge write_clk or negedge write_rst_n) begin
        if (!write_rst_n) begin
            write_binary <= '0;
            write_gray   <= '0;
            for (int i = 0; i < 4; i++) memory[i] <= '0;
        end else if (write_enable) begin
            memory[write_binary[1:0]] <= write_data;
            write_binary              <= write_binary + 3'd1;
            write_gray                <= (write_binary + 3'd1) ^ ((write_binary + 3'd1) >> 1);
        end
    end

    // ---------------------------------------------------------------------------
    // Read side
    // ---------------------------------------------------------------------------

    synchronizer #(.WIDTH(3)) pointer_sync (
        .clk   (read_clk),
        .rst_n (read_rst_n),
        .d     (write_gray),
        .q     (write_gray_seen)
    );

    always_ff @(posedge read_clk or negedge read_rst_n) begin
        if (!read_rst_n) begin
            read_binary <= '0;
            started     <= 1'b0;
            read_valid  <= 1'b0;
            read_data   <= '0;
        end else if (read_clear) begin
            read_binary <= '0;
            started     <= 1'b0;
            read_valid  <= 1'b0;
            read_data   <= '0;
        end else if (started || write_gray_seen != 3'd0) begin
            started     <= 1'b1;
            read_valid  <= 1'b1;
            read_data   <= memory[read_binary[1:0]];
            read_binary <= read_binary + 3'd1;
        end
    end

endmodule
