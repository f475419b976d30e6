// ==============================================================================
// toggle_handshake.sv  Word transfer between clock domains
// ==============================================================================

`timescale 1ns/1ps

module toggle_handshake #(
    parameter int WIDTH = 16
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic             source_load,
    input  logic [WIDTH-1:0] source_data,

    input  logic             dest_clk,
    input  logic             dest_rst_n,
    output logic             dest_valid,
    output logic [WIDTH-1:0] dest_data
);

    logic             request;
    logic             busy;
    logic             acknowledge;
    logic             acknowledge_seen;
    logic             request_seen;
    logic             request_last;
    logic [WIDTH-1:0] held;

    // ---------------------------------------------------------------------------
    // Source side
    // ---------------------------------------------------------------------------

    // held is read in the destination domain only while request and
    // acknowledge differ, and never changes then. A load while busy is lost.
    assign busy = request != acknowledge_seen;

    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            request <= 1'b0;
            held    <= '0;
        end else if (source_load && !busy) begin
            request <= ~request;
            held    <= source_data;
        end
    end

    synchronizer acknowledge_sync (
        .clk   (source_clk),
        .rst_n (source_rst_n),
        .d     (acknowledge),
        .q     (acknowledge_seen)
    );

    // ---------------------------------------------------------------------------
    // Destination side
    // ---------------------------------------------------------------------------

    synchronizer request_sync (
        .clk   (dest_clk),
        .rst_n (dest_rst_n),
        .d     (request),
        .q     (request_seen)
    );

    always_ff @(posedge dest_clk or negedge dest_rst_n) begin
        if (!dest_rst_n) begin
            request_last <= 1'b0;
            acknowledge  <= 1'b0;
            dest_valid   <= 1'b0;
            dest_data    <= '0;
        end else begin
            request_last <= request_seen;
            dest_valid   <= request_seen != request_last;
            if (request_seen != request_last) begin
                acknowledge <= request_seen;
                dest_data   <= held;
            end
        end
    end

endmodule
