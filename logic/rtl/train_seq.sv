// ==============================================================================
// train_seq.sv  Training sequence with time-outs
// ==============================================================================

`timescale 1ns/1ps

module train_seq #(
    parameter int LANES         = 16,
    parameter int ESTIMATE_LOG2 = 14
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             train,

    input  logic             dcc_done,
    input  logic             dcc_clean,
    input  logic             dcc_in_band,
    input  logic             dcc_invalid,
    input  logic             trim_done,
    input  logic             trim_fail,
    input  logic             trim_invalid,
    input  logic             deskew_done,
    input  logic             deskew_fail,
    input  logic [LANES-1:0] align_found,
    input  logic [LANES-1:0] align_failed,
    input  logic             marker_done,
    input  logic             marker_fail,

    output logic [3:0]       state_code,
    output logic             busy,
    output logic             link_up,
    output logic             training_start,
    output logic             halt,
    output logic             dcc_start,
    output logic             trim_start,
    output logic             track_start,
    output logic             lock_start,
    output logic             lane_start,
    output logic             align_start,
    output logic             marker_start,
    output logic             fifo_reset,
    output logic [1:0]       pattern,

    output logic             flag_dcc_range,
    output logic             flag_sampler_invalid,
    output logic             flag_track_fail,
    output logic             flag_lane_fail,
    output logic             flag_align_fail,
    output logic             flag_timeout
);

    // ---------------------------------------------------------------------------
    // States and time-outs
    // ---------------------------------------------------------------------------

    typedef enum logic [3:0] {
        IDLE             = 4'd0,
        DCC_SEARCH       = 4'd1,
        DCC_WAIT         = 4'd2,
        LANE_TRIM        = 4'd3,
        TRACK_SCAN       = 4'd4,
        TRACK_LOCK       = 4'd5,
        LANE_SCAN        = 4'd6,
        ALIGN_WORD       = 4'd7,
        ALIGN_MARKER     = 4'd8,
        DCC_FINAL_SEARCH = 4'd9,
        DCC_FINAL_WAIT   = 4'd10,
        ACTIVE           = 4'd11
    } state_t;

    localparam logic [1:0] PATTERN_PRBS     = 2'd0;
    localparam logic [1:0] PATTERN_TRAINING = 2'd1;
    localparam logic [1:0] PATTERN_MARKER   = 2'd2;

    // Time-outs in clk_word cycles. At the slowest clk_sample (90 MHz) an
    // estimate takes 1.39 * 2^E cycles and a track vote 23, each plus about
    // 10 cycles of restart and handshake. A search takes 7 estimates and the
    // duty wait normally one, the lane trim 5, the scan at most 512 votes,
    // lock and gain 272, and the lane scan 128 codes of 80 words and a relock
    // of 200 votes.
    localparam int TIMER_WIDTH = ESTIMATE_LOG2 + 5 > 16 ? ESTIMATE_LOG2 + 5 : 16;

    localparam logic [TIMER_WIDTH-1:0] SEARCH_LIMIT = TIMER_WIDTH'(1) << (ESTIMATE_LOG2 + 4);
    localparam logic [TIMER_WIDTH-1:0] WAIT_LIMIT   = TIMER_WIDTH'(1) << (ESTIMATE_LOG2 + 3);
    localparam logic [TIMER_WIDTH-1:0] SCAN_LIMIT   = TIMER_WIDTH'(1) << 15;
    localparam logic [TIMER_WIDTH-1:0] LOCK_LIMIT   = TIMER_WIDTH'(1) << 14;
    localparam logic [TIMER_WIDTH-1:0] LANE_LIMIT   = TIMER_WIDTH'(1) << 15;
    localparam logic [TIMER_WIDTH-1:0] WORD_LIMIT   = TIMER_WIDTH'(1) << 10;
    localparam logic [TIMER_WIDTH-1:0] MARKER_LIMIT = TIMER_WIDTH'(1) << 8;

    // FIFO reset, then time for the training word to fill the pipeline
    localparam logic [5:0] RESET_WORDS = 6'd16;
    localparam logic [5:0] START_WORD  = 6'd48;

    state_t                 state;
    state_t                 next_state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [TIMER_WIDTH-1:0] limit;
    logic                   timed_out;
    logic [5:0]             align_count;
    logic                   align_ready;

    always_comb begin
        case (state)
            DCC_SEARCH, DCC_FINAL_SEARCH,
            LANE_TRIM:                    limit = SEARCH_LIMIT;
            DCC_WAIT, DCC_FINAL_WAIT:     limit = WAIT_LIMIT;
            TRACK_SCAN:                   limit = SCAN_LIMIT;
            TRACK_LOCK:                   limit = LOCK_LIMIT;
            LANE_SCAN:                    limit = LANE_LIMIT;
            ALIGN_WORD:                   limit = WORD_LIMIT;
            ALIGN_MARKER:                 limit = MARKER_LIMIT;
            default:                      limit = '1;
        endcase
    end

    // word_align clears its result a cycle after align_start
    assign align_ready = align_count == START_WORD && !align_start;
    assign timed_out  = timer == limit && state != IDLE && state != ACTIVE;
    assign state_code = state;
    assign busy       = state != IDLE && state != ACTIVE;
    assign link_up    = state == ACTIVE;

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state                <= IDLE;
            timer                <= '0;
            align_count          <= '0;
            training_start       <= 1'b0;
            halt                 <= 1'b0;
            dcc_start            <= 1'b0;
            trim_start           <= 1'b0;
            track_start          <= 1'b0;
            lock_start           <= 1'b0;
            lane_start           <= 1'b0;
            align_start          <= 1'b0;
            marker_start         <= 1'b0;
            fifo_reset           <= 1'b0;
            pattern              <= PATTERN_PRBS;
            flag_dcc_range       <= 1'b0;
            flag_sampler_invalid <= 1'b0;
            flag_track_fail      <= 1'b0;
            flag_lane_fail       <= 1'b0;
            flag_align_fail      <= 1'b0;
            flag_timeout         <= 1'b0;
        end else begin
            training_start       <= 1'b0;
            halt                 <= 1'b0;
            dcc_start            <= 1'b0;
            trim_start           <= 1'b0;
            track_start          <= 1'b0;
            lock_start           <= 1'b0;
            lane_start           <= 1'b0;
            align_start          <= 1'b0;
            marker_start         <= 1'b0;
            flag_dcc_range       <= 1'b0;
            flag_sampler_invalid <= 1'b0;
            flag_track_fail      <= 1'b0;
            flag_lane_fail       <= 1'b0;
            flag_align_fail      <= 1'b0;
            flag_timeout         <= 1'b0;

            timer <= state == next_state ? timer + 1'b1 : '0;
            state <= next_state;

            if (train) begin
                training_start <= 1'b1;
                halt           <= 1'b1;
                dcc_start      <= 1'b1;
                fifo_reset     <= 1'b0;
                pattern        <= PATTERN_PRBS;
            end else if (timed_out) begin
                halt         <= 1'b1;
                fifo_reset   <= 1'b0;
                flag_timeout <= 1'b1;
                case (state)
                    DCC_SEARCH, DCC_WAIT, DCC_FINAL_SEARCH, DCC_FINAL_WAIT: flag_dcc_range  <= 1'b1;
                    TRACK_SCAN, TRACK_LOCK:                                 flag_track_fail <= 1'b1;
                    LANE_TRIM, LANE_SCAN:                                   flag_lane_fail  <= 1'b1;
                    default:                                                flag_align_fail <= 1'b1;
                endcase
            end else begin
                case (state)
                    // An invalid estimate is flagged, and the wait for the
                    // duty band then ends in a time-out.
                    DCC_SEARCH, DCC_FINAL_SEARCH, DCC_FINAL_WAIT, ACTIVE:
                        if (dcc_invalid) flag_sampler_invalid <= 1'b1;

                    DCC_WAIT: begin
                        if (dcc_invalid) flag_sampler_invalid <= 1'b1;
                        if (dcc_clean && dcc_in_band) trim_start <= 1'b1;
                    end

                    LANE_TRIM: begin
                        if (trim_invalid) flag_sampler_invalid <= 1'b1;
                        if (trim_done) track_start <= 1'b1;
                        if (trim_fail) begin
                            halt           <= 1'b1;
                            flag_lane_fail <= 1'b1;
                        end
                    end

                    TRACK_SCAN: begin
                        if (deskew_done) lock_start <= 1'b1;
                        if (deskew_fail) begin
                            halt            <= 1'b1;
                            flag_track_fail <= 1'b1;
                        end
                    end

                    TRACK_LOCK: begin
                        if (deskew_done) lane_start <= 1'b1;
                        if (deskew_fail) begin
                            halt            <= 1'b1;
                            flag_track_fail <= 1'b1;
                        end
                    end

                    LANE_SCAN: begin
                        if (deskew_done) pattern <= PATTERN_TRAINING;
                        if (deskew_fail) begin
                            halt           <= 1'b1;
                            flag_lane_fail <= 1'b1;
                        end
                    end

                    ALIGN_WORD: begin
                        align_count <= align_count == START_WORD ? align_count : align_count + 6'd1;
                        fifo_reset  <= align_count < RESET_WORDS;
                        align_start <= align_count == START_WORD - 6'd1;
                        if (align_ready && |align_failed) begin
                            halt            <= 1'b1;
                            flag_align_fail <= 1'b1;
                        end else if (align_ready && &align_found) begin
                            pattern      <= PATTERN_MARKER;
                            marker_start <= 1'b1;
                        end
                    end

                    ALIGN_MARKER: begin
                        if (marker_done) begin
                            pattern   <= PATTERN_PRBS;
                            dcc_start <= 1'b1;
                        end
                        if (marker_fail) begin
                            halt            <= 1'b1;
                            flag_align_fail <= 1'b1;
                        end
                    end

                    default: ;
                endcase
                if (state != ALIGN_WORD) align_count <= '0;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // Next state
    // ---------------------------------------------------------------------------

    always_comb begin
        next_state = state;
        if (train) begin
            next_state = DCC_SEARCH;
        end else if (timed_out) begin
            next_state = IDLE;
        end else begin
            case (state)
                DCC_SEARCH:       if (dcc_done) next_state = DCC_WAIT;
                DCC_WAIT:         if (dcc_clean && dcc_in_band) next_state = LANE_TRIM;
                LANE_TRIM:        if (trim_fail) next_state = IDLE;
                                  else if (trim_done) next_state = TRACK_SCAN;
                TRACK_SCAN:       if (deskew_fail) next_state = IDLE;
                                  else if (deskew_done) next_state = TRACK_LOCK;
                TRACK_LOCK:       if (deskew_fail) next_state = IDLE;
                                  else if (deskew_done) next_state = LANE_SCAN;
                LANE_SCAN:        if (deskew_fail) next_state = IDLE;
                                  else if (deskew_done) next_state = ALIGN_WORD;
                ALIGN_WORD:       if (align_ready && |align_failed) next_state = IDLE;
                                  else if (align_ready && &align_found) next_state = ALIGN_MARKER;
                ALIGN_MARKER:     if (marker_fail) next_state = IDLE;
                                  else if (marker_done) next_state = DCC_FINAL_SEARCH;
                DCC_FINAL_SEARCH: if (dcc_done) next_state = DCC_FINAL_WAIT;
                DCC_FINAL_WAIT:   if (dcc_clean && dcc_in_band) next_state = ACTIVE;
                default: ;
            endcase
        end
    end

endmodule
