// ==============================================================================
// sample_window.sv  Restartable count of high samples
// ==============================================================================

`timescale 1ns/1ps

module sample_window #(
    parameter int LOG2 = 14
) (
    input  logic          clk_sample,
    input  logic          rst_sample_n,
    input  logic          sample,

    input  logic          clk_word,
    input  logic          rst_word_n,
    input  logic          restart,
    output logic          valid,
    output logic          clean,
    output logic [LOG2:0] count
);

    logic [1:0]      restart_gray;
    logic [1:0]      restart_seen;
    logic [1:0]      restart_last;
    logic            sample_synced;
    logic [LOG2-1:0] sample_count;
    logic [LOG2:0]   high_count;
    logic [LOG2:0]   high_total;
    logic [1:0]      window_tag;
    logic            window_end;
    logic [LOG2+2:0] result;

    // ---------------------------------------------------------------------------
    // Restart requests, clk_word domain
    // ---------------------------------------------------------------------------

    // A two-bit Gray count, so that two restarts closer than the synchroniser
    // delay still leave a tag that no earlier window carries.
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n)  restart_gray <= '0;
        else if (restart) restart_gray <= {restart_gray[0], ~restart_gray[1]};
    end

    // ---------------------------------------------------------------------------
    // Counting, clk_sample domain
    // ---------------------------------------------------------------------------

    synchronizer #(.WIDTH(2)) restart_sync (
        .clk   (clk_sample),
        .rst_n (rst_sample_n),
        .d     (restart_gray),
        .q     (restart_seen)
    );

    synchronizer sample_sync (
        .clk   (clk_sample),
        .rst_n (rst_sample_n),
        .d     (sample),
        .q     (sample_synced)
    );

    assign window_end = &sample_count && restart_seen == restart_last;
    assign high_total = high_count + (LOG2+1)'(sample_synced);

    // Each clk_sample sample is counted once. Counting per clk_word would
    // weight some sampling phases twice.
    always_ff @(posedge clk_sample or negedge rst_sample_n) begin
        if (!rst_sample_n) begin
            restart_last <= '0;
            window_tag   <= '0;
            sample_count <= '0;
            high_count   <= '0;
        end else if (restart_seen != restart_last) begin
            restart_last <= restart_seen;
            window_tag   <= restart_seen;
            sample_count <= '0;
            high_count   <= '0;
        end else begin
            sample_count <= sample_count + 1'b1;
            high_count   <= window_end ? '0 : high_total;
        end
    end

    toggle_handshake #(.WIDTH(LOG2 + 3)) handoff (
        .source_clk   (clk_sample),
        .source_rst_n (rst_sample_n),
        .source_load  (window_end),
        .source_data  ({window_tag, high_total}),
        .dest_clk     (clk_word),
        .dest_rst_n   (rst_word_n),
        .dest_valid   (valid),
        .dest_data    (result)
    );

    // ---------------------------------------------------------------------------
    // Result, clk_word domain
    // ---------------------------------------------------------------------------

    assign count = result[LOG2:0];
    assign clean = result[LOG2+2:LOG2+1] == restart_gray;

endmodule
