// ==============================================================================
// regs.sv  16-bit register port
// ==============================================================================

`timescale 1ns/1ps

module regs #(
    parameter int LANES = 16
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic [7:0]          reg_addr,
    input  logic                reg_write,
    // Only bits 5:0 hold writable fields. The port keeps its 16 bits.
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0]         reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0]         reg_rdata,

    output logic                train,
    output logic                loops_hold,

    input  logic                link_up,
    input  logic                busy,
    input  logic [3:0]          state_code,
    input  logic                dcc_limit,
    input  logic                track_limit,
    input  logic                training_start,
    input  logic [5:0]          flag_set,

    input  logic [6:0]          dcc_code,
    input  logic [6:0]          common_code,
    input  logic [5:0]          track_code,
    input  logic [11:0]         codes_per_ui,
    input  logic                from_scan,
    input  logic [10:0]         lane_gain,
    input  logic [15:0]         duty_estimate,
    input  logic [LANES-1:0]    lane_failed,
    input  logic [6*LANES-1:0]  lane_codes,
    input  logic [4*LANES-1:0]  lane_trims,
    input  logic [LANES-1:0]    trim_failed,
    input  logic [12*LANES-1:0] eye_widths,
    input  logic [16*LANES-1:0] error_counts,
    input  logic [5*LANES-1:0]  bit_slips
);

    // ---------------------------------------------------------------------------
    // Addresses
    // ---------------------------------------------------------------------------

    localparam logic [7:0] CONTROL       = 8'h00;
    localparam logic [7:0] STATUS        = 8'h01;
    localparam logic [7:0] FLAGS         = 8'h02;
    localparam logic [7:0] DCC_CODE      = 8'h03;
    localparam logic [7:0] COMMON_CODE   = 8'h04;
    localparam logic [7:0] TRACK_CODE    = 8'h05;
    localparam logic [7:0] CODES_PER_UI  = 8'h06;
    localparam logic [7:0] DUTY_ESTIMATE = 8'h07;
    localparam logic [7:0] LANE_FAILED   = 8'h08;
    localparam logic [7:0] LANE_GAIN     = 8'h09;
    localparam logic [7:0] TRIM_FAILED   = 8'h0A;
    localparam logic [3:0] LANE_CODE     = 4'h1;
    localparam logic [3:0] EYE_WIDTH     = 4'h2;
    localparam logic [3:0] ERROR_COUNT   = 4'h3;
    localparam logic [3:0] BIT_SLIP      = 4'h4;
    localparam logic [3:0] LANE_TRIM     = 4'h5;

    logic [5:0]  flags;
    logic [3:0]  page;
    logic [3:0]  lane;
    logic        lane_present;
    logic [15:0] read_value;

    // ---------------------------------------------------------------------------
    // Control and flags
    // ---------------------------------------------------------------------------

    // Flags are cleared by training start and by writing 1. A flag raised in
    // the same cycle as a clearing write stays set.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            train      <= 1'b0;
            loops_hold <= 1'b0;
            flags      <= '0;
        end else begin
            train <= reg_write && reg_addr == CONTROL && reg_wdata[0];
            if (reg_write && reg_addr == CONTROL)
                loops_hold <= reg_wdata[2];

            if (training_start)
                flags <= flag_set;
            else if (reg_write && reg_addr == FLAGS)
                flags <= (flags & ~reg_wdata[5:0]) | flag_set;
            else
                flags <= flags | flag_set;
        end
    end

    // ---------------------------------------------------------------------------
    // Read data
    // ---------------------------------------------------------------------------

    assign page         = reg_addr[7:4];
    assign lane         = reg_addr[3:0];
    assign lane_present = 32'(lane) < LANES;

    always_comb begin
        read_value = '0;
        case (reg_addr)
            CONTROL:       read_value = {13'd0, loops_hold, 2'b00};
            STATUS:        read_value = {6'd0, track_limit, dcc_limit, state_code, 2'b00, busy, link_up};
            FLAGS:         read_value = {10'd0, flags};
            DCC_CODE:      read_value = {9'd0, dcc_code};
            COMMON_CODE:   read_value = {9'd0, common_code};
            TRACK_CODE:    read_value = {10'd0, track_code};
            CODES_PER_UI:  read_value = {from_scan, 3'd0, codes_per_ui};
            DUTY_ESTIMATE: read_value = duty_estimate;
            LANE_FAILED:   read_value = 16'(lane_failed);
            LANE_GAIN:     read_value = {5'd0, lane_gain};
            TRIM_FAILED:   read_value = 16'(trim_failed);
            default: if (lane_present) begin
                case (page)
                    LANE_CODE:   read_value = {10'd0, lane_codes[6*lane +: 6]};
                    EYE_WIDTH:   read_value = {4'd0, eye_widths[12*lane +: 12]};
                    ERROR_COUNT: read_value = error_counts[16*lane +: 16];
                    BIT_SLIP:    read_value = {11'd0, bit_slips[5*lane +: 5]};
                    LANE_TRIM:   read_value = {12'd0, lane_trims[4*lane +: 4]};
                    default:     read_value = '0;
                endcase
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reg_rdata <= '0;
        else        reg_rdata <= read_value;
    end

endmodule
