// ==============================================================================
// harness.sv  Testbench top around link_logic
// ==============================================================================

`timescale 1ns/1ps

module harness #(
    parameter int LANES         = 16,
    parameter int ESTIMATE_LOG2 = 14,
    parameter int BLOCK         = 1024,
    parameter int HISTORY       = 96
);

    // ---------------------------------------------------------------------------
    // Design under test
    // ---------------------------------------------------------------------------

    logic                 clk_word;
    logic                 clk_tx;
    logic                 clk_sample;
    logic                 rst_n;
    logic [LANES*8-1:0]   tx_data;
    logic [7:0]           tx_clock_word;
    logic [LANES-1:0]     rx_clk;
    wire  [LANES*8-1:0]   rx_data;
    logic                 dcc_sample;
    logic                 track_sample;
    logic                 quad_sample;
    logic [LANES-1:0]     lane_sample;
    logic [6:0]           dcc_code;
    logic [6:0]           common_code;
    logic [5:0]           track_code;
    logic [5:0]           quad_code;
    logic [LANES*6-1:0]   lane_code;
    logic [LANES*4-1:0]   lane_trim;
    logic [7:0]           reg_addr;
    logic                 reg_write;
    logic [15:0]          reg_wdata;
    logic [15:0]          reg_rdata;
    logic                 link_up;

    link_logic #(
        .LANES         (LANES),
        .ESTIMATE_LOG2 (ESTIMATE_LOG2)
    ) dut (
        .clk_word      (clk_word),
        .clk_tx        (clk_tx),
        .clk_sample    (clk_sample),
        .rst_n         (rst_n),
        .tx_data       (tx_data),
        .tx_clock_word (tx_clock_word),
        .rx_clk        (rx_clk),
        .rx_data       (rx_data),
        .dcc_sample    (dcc_sample),
        .track_sample  (track_sample),
        .quad_sample   (quad_sample),
        .lane_sample   (lane_sample),
        .dcc_code      (dcc_code),
        .common_code   (common_code),
        .track_code    (track_code),
        .quad_code     (quad_code),
        .lane_code     (lane_code),
        .lane_trim     (lane_trim),
        .reg_addr      (reg_addr),
        .reg_write     (reg_write),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .link_up       (link_up)
    );

    // ---------------------------------------------------------------------------
    // Word and transmit clocks
    // ---------------------------------------------------------------------------

    // The model writes every setting at time zero, then sets configured.
    logic configured  = 1'b0;
    real  word_origin = 1.0;

    // Testbench switch for long model runs: with lanes_run low, clk_tx rests
    // low and the lane receive clocks stop, and the model takes the lane
    // errors from its own equations. The loops on clk_word and clk_sample
    // run on.
    logic lanes_run = 1'b1;

    // Both clocks come from one loop so that every rising edge of clk_word
    // falls in the same time step as a rising edge of clk_tx.
    initial begin : word_clocks
        longint tick;
        clk_word = 1'b0;
        clk_tx   = 1'b0;
        tick     = 0;
        wait (configured);
        #(word_origin);
        forever begin
            if (lanes_run || tick % 2 != 0) begin
                clk_tx = ~clk_tx;
                if (tick % 2 == 0) clk_word = ~clk_word;
                tick = tick + 1;
                #2.0;
            end else begin
                clk_word = ~clk_word;
                tick = tick + 2;
                #4.0;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Lane receive clocks
    // ---------------------------------------------------------------------------

    logic [LANES*16-1:0] rx_phase_ps;

    // A stopped clock restarts on its own phase grid.
    for (genvar lane = 0; lane < LANES; lane++) begin : receive_clocks
        initial begin
            real first;
            rx_clk[lane] = 1'b0;
            wait (configured);
            first = word_origin + rx_phase_ps[lane*16 +: 16] / 1000.0;
            #(first);
            forever begin
                if (!lanes_run) begin
                    wait (lanes_run);
                    #(first + 4.0 * $ceil(($realtime - first) / 4.0) - $realtime);
                end
                rx_clk[lane] = 1'b1;
                #2.0;
                rx_clk[lane] = 1'b0;
                #2.0;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Duty and track sampler bits
    // ---------------------------------------------------------------------------

    // Two blocks of sampler bits: the current one is shifted out one bit per
    // rising edge of clk_sample, and the next one, with its own period and
    // phase shift, is loaded at the block boundary. request toggles at every
    // load so that the model fills the next block while this one runs. The
    // lane samplers' bits are packed a sample at a time, LANES bits each.
    logic [BLOCK-1:0]       dcc_current;
    logic [BLOCK-1:0]       dcc_next;
    logic [BLOCK-1:0]       track_current;
    logic [BLOCK-1:0]       track_next;
    logic [BLOCK-1:0]       quad_current;
    logic [BLOCK-1:0]       quad_next;
    logic [LANES*BLOCK-1:0] lane_current;
    logic [LANES*BLOCK-1:0] lane_next;
    logic [63:0]            sample_period_fs;
    logic [63:0]            sample_period_next_fs;
    logic [63:0]            sample_shift_next_fs;
    logic [31:0]            sample_origin_ps;
    real                    sample_period;
    real                    sample_rise;
    int                     sample_index;
    logic                   request;

    initial begin : sample_clock
        clk_sample   = 1'b0;
        dcc_sample   = 1'b0;
        track_sample = 1'b0;
        quad_sample  = 1'b0;
        lane_sample  = '0;
        request      = 1'b0;
        sample_index = 0;
        wait (configured);
        sample_rise   = sample_origin_ps / 1000.0;
        sample_period = sample_period_fs / 1.0e6;
        forever begin
            #(sample_rise - $realtime);
            clk_sample = 1'b1;
            dcc_sample   <= #0.05 dcc_current[sample_index];
            track_sample <= #0.05 track_current[sample_index];
            quad_sample  <= #0.05 quad_current[sample_index];
            lane_sample  <= #0.05 lane_current[sample_index*LANES +: LANES];
            if (sample_index == BLOCK - 1) begin
                sample_index         = 0;
                dcc_current          = dcc_next;
                track_current        = track_next;
                quad_current         = quad_next;
                lane_current         = lane_next;
                sample_period        = sample_period_next_fs / 1.0e6;
                sample_rise          = sample_rise + sample_shift_next_fs / 1.0e6;
                sample_shift_next_fs = 0;
                request              = ~request;
            end else begin
                sample_index = sample_index + 1;
            end
            sample_rise = sample_rise + sample_period;
            #((sample_rise - $realtime) / 2.0);
            clk_sample = 1'b0;
        end
    end

    // ---------------------------------------------------------------------------
    // Lane model
    // ---------------------------------------------------------------------------

    // Per lane: bits of latency in the serial stream, the order of the even and
    // odd slicer bits, error injection and a stuck output.
    logic [LANES*8-1:0] lane_offset;
    logic [LANES-1:0] even_first;
    logic [LANES-1:0] lane_error;
    logic [LANES-1:0] stuck;
    logic [LANES-1:0] stuck_value;

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        logic [HISTORY-1:0] history;
        logic [31:0]        noise;
        logic [7:0]         serial;
        logic [7:0]         word;

        initial begin
            history = '0;
            word    = '0;
            noise   = 32'h1234_5678 + lane * 32'h0101_0101;
        end

        // Oldest bit at position 0, newest at the top.
        always @(negedge clk_tx) begin
            history <= {tx_data[lane*8 +: 8], history[HISTORY-1:8]};
        end

        // Launched on the rising edge, like the demux word.
        always @(posedge rx_clk[lane]) begin
            serial = 8'(history >> (HISTORY - 8 - lane_offset[lane*8 +: 8]));
            if (!even_first[lane])
                serial = {serial[6], serial[7], serial[4], serial[5], serial[2], serial[3], serial[0], serial[1]};

            // Roughly one bit in four is flipped while the lane fails.
            if (lane_error[lane]) begin
                noise  = noise ^ (noise << 13);
                noise  = noise ^ (noise >> 17);
                noise  = noise ^ (noise << 5);
                serial = serial ^ (noise[7:0] & noise[15:8]);
            end
            if (stuck[lane]) serial = {8{stuck_value[lane]}};
            word <= serial;
        end

        assign rx_data[lane*8 +: 8] = word;
    end

    // ---------------------------------------------------------------------------
    // Start
    // ---------------------------------------------------------------------------

    initial begin
        rst_n     = 1'b0;
        reg_addr  = 8'h00;
        reg_write = 1'b0;
        reg_wdata = 16'h0000;
    end

endmodule

// ------------------------------------------------------------------------------
// Signals the tests reach
// ------------------------------------------------------------------------------

// The build turns off the runner's public-flat-rw, which kept every port of the
// logic as a variable and a trigger of its own. Every harness signal stays open
// to the tests, but a signal inside the logic can be reached only once it is
// listed here.
`ifdef VERILATOR
`verilator_config

public_flat_rw -module "harness"       -var "*"
public_flat_rd -module "link_logic"    -var "word"
public_flat_rd -module "dcc_loop"      -var "clean_valid"
public_flat_rd -module "dcc_loop"      -var "estimate"
public_flat_rd -module "deskew_search" -var "lock_falling"

`verilog
`endif
