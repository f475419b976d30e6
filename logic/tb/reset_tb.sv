// ==============================================================================
// reset_tb.sv  Unknown outputs of link_logic after reset
// ==============================================================================

`timescale 1ns/1ps

module reset_tb;

    // ---------------------------------------------------------------------------
    // Settings
    // ---------------------------------------------------------------------------

    localparam int  LANES         = 16;
    localparam real WORD_HALF     = 4.0;        // 125 MHz
    localparam real TX_HALF       = 2.0;        // 250 MHz
    localparam real SAMPLE_HALF   = 4.39754;    // 113.7 MHz
    localparam real RX_HALF       = 2.0;        // 250 MHz
    localparam real RESET_NS      = 200.0;
    localparam real SETTLE_NS     = 2000.0;     // every synchroniser passes in under 100 ns

    logic                clk_word   = 1'b0;
    logic                clk_tx     = 1'b1;
    logic                clk_sample = 1'b0;
    logic                rst_n      = 1'b0;
    logic [LANES-1:0]    rx_clk     = '0;
    logic [8*LANES-1:0]  rx_data    = '0;
    logic                dcc_sample   = 1'b0;
    logic                track_sample = 1'b0;
    logic                quad_sample  = 1'b0;
    logic [LANES-1:0]    lane_sample  = '0;
    logic [7:0]          reg_addr   = 8'h00;
    logic                reg_write  = 1'b0;
    logic [15:0]         reg_wdata  = 16'h0000;

    logic [8*LANES-1:0]  tx_data;
    logic [7:0]          tx_clock_word;
    logic [6:0]          dcc_code;
    logic [6:0]          common_code;
    logic [5:0]          track_code;
    logic [5:0]          quad_code;
    logic [6*LANES-1:0]  lane_code;
    logic [4*LANES-1:0]  lane_trim;
    logic [15:0]         reg_rdata;
    logic                link_up;

    int unknown_outputs = 0;

    link_logic #(.LANES(LANES), .ESTIMATE_LOG2(14)) dut (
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
    // Clocks and toggling inputs
    // ---------------------------------------------------------------------------

    // clk_tx starts high, so that it rises with every rising edge of clk_word
    // and midway between them
    always #(WORD_HALF)   clk_word   = ~clk_word;
    always #(TX_HALF)     clk_tx     = ~clk_tx;
    always #(SAMPLE_HALF) clk_sample = ~clk_sample;

    for (genvar i = 0; i < LANES; i++) begin : lanes
        logic [7:0] pattern = 8'(8'h35 * (i + 1));

        initial begin
            #(0.23 * i);
            forever #(RX_HALF) rx_clk[i] = ~rx_clk[i];
        end

        always @(posedge rx_clk[i]) begin
            #0.1;
            pattern               = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
            rx_data[8*i +: 8]     = pattern;
        end
    end

    always @(posedge clk_sample) begin
        #0.1;
        dcc_sample   = ~dcc_sample;
        track_sample = ~dcc_sample ^ track_sample;
        quad_sample  = track_sample ^ dcc_sample;
        lane_sample  = {lane_sample[LANES-2:0], ~lane_sample[LANES-1]};
    end

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    task automatic check(input string name, input logic [255:0] value, input int width);
        int count = 0;
        for (int b = 0; b < width; b++)
            if ($isunknown(value[b])) count++;
        if (count != 0) $display("unknown: %s (%0d of %0d bits)", name, count, width);
        unknown_outputs += count;
    endtask

    initial begin
        #(RESET_NS);
        @(negedge clk_word);
        rst_n = 1'b1;
        #(SETTLE_NS);

        // all outputs with the register port idle
        @(negedge clk_word);
        check("tx_data",       256'(tx_data),       8*LANES);
        check("tx_clock_word", 256'(tx_clock_word), 8);
        check("dcc_code",      256'(dcc_code),      7);
        check("common_code",   256'(common_code),   7);
        check("track_code",    256'(track_code),    6);
        check("quad_code",     256'(quad_code),     6);
        check("lane_code",     256'(lane_code),     6*LANES);
        check("lane_trim",     256'(lane_trim),     4*LANES);
        check("reg_rdata",     256'(reg_rdata),     16);
        check("link_up",       256'(link_up),       1);

        // read data at every address
        for (int address = 0; address < 256; address++) begin
            reg_addr = 8'(address);
            @(negedge clk_word);
            @(negedge clk_word);
            check($sformatf("reg_rdata at 0x%h", 8'(address)), 256'(reg_rdata), 16);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
