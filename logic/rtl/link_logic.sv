// ==============================================================================
// link_logic.sv  Die-to-die link logic top
// ==============================================================================

`timescale 1ns/1ps

module link_logic #(
    parameter int LANES         = 16,
    parameter int ESTIMATE_LOG2 = 14,
    parameter int SAMPLED_LANE  = 0
) (
    input  logic                clk_word,
    input  logic                clk_tx,
    input  logic                clk_sample,
    input  logic                rst_n,

    output logic [8*LANES-1:0]  tx_data,
    output logic [7:0]          tx_clock_word,

    input  logic [LANES-1:0]    rx_clk,
    input  logic [8*LANES-1:0]  rx_data,

    input  logic                dcc_sample,
    input  logic                track_sample,
    input  logic                quad_sample,
    input  logic [LANES-1:0]    lane_sample,

    output logic [6:0]          dcc_code,
    output logic [6:0]          common_code,
    output logic [5:0]          track_code,
    output logic [5:0]          quad_code,
    output logic [6*LANES-1:0]  lane_code,
    output logic [4*LANES-1:0]  lane_trim,

    input  logic [7:0]          reg_addr,
    input  logic                reg_write,
    input  logic [15:0]         reg_wdata,
    output logic [15:0]         reg_rdata,

    output logic                link_up
);

    // ---------------------------------------------------------------------------
    // Words
    // ---------------------------------------------------------------------------

    // No rotation of the training word, either interleaving, equals another.
    localparam logic [15:0] TRAINING_WORD = 16'h12B7;
    localparam logic [15:0] MARKER_WORD   = 16'hED48;
    localparam logic [15:0] CLOCK_WORD    = 16'h5555;

    localparam logic [1:0]  PATTERN_TRAINING = 2'd1;
    localparam logic [1:0]  PATTERN_MARKER   = 2'd2;

    // ---------------------------------------------------------------------------
    // Signals
    // ---------------------------------------------------------------------------

    logic                rst_word_n;
    logic                rst_tx_n;
    logic                rst_sample_n;

    logic                train;
    logic                loops_hold;
    logic [3:0]          state_code;
    logic                busy;
    logic                training_start;
    logic                halt;
    logic                dcc_start;
    logic                trim_start;
    logic                track_start;
    logic                lock_start;
    logic                lane_start;
    logic                align_start;
    logic                marker_start;
    logic                fifo_reset;
    logic [1:0]          pattern;
    logic [5:0]          flag_set;

    logic [15:0]         prbs_word;
    logic [2:0]          marker_phase;
    logic [15:0]         tx_word;

    logic                dcc_done;
    logic [15:0]         duty_estimate;
    logic                dcc_clean;
    logic                dcc_in_band;
    logic                dcc_invalid;
    logic                dcc_at_limit;

    logic                trim_done;
    logic                trim_fail;
    logic                trim_invalid;
    logic [LANES-1:0]    trim_failed;

    logic                common_load;
    logic [6:0]          common_load_code;
    logic                track_changed;
    logic                vote_clean;
    logic                vote_high;
    logic                locked;
    logic                lock_falling;
    logic                track_at_limit;
    logic                quad_early;
    logic                deskew_done;
    logic                deskew_fail;
    logic [11:0]         codes_per_ui;
    logic [10:0]         lane_gain;
    logic                from_scan;
    logic [12*LANES-1:0] eye_widths;
    logic [LANES-1:0]    lane_failed;
    logic                window_clear;

    logic [2*LANES-1:0]  window_error;
    logic [11*LANES-1:0] window_ones;
    logic [16*LANES-1:0] error_counts;
    logic [5*LANES-1:0]  bit_slips;
    logic [LANES-1:0]    align_found;
    logic [LANES-1:0]    align_failed;
    logic [LANES-1:0]    marker_seen;
    logic [2*LANES-1:0]  word_delays;
    logic                marker_done;
    logic                marker_fail;

    // ---------------------------------------------------------------------------
    // Reset release per domain
    // ---------------------------------------------------------------------------

    reset_sync word_reset   (.clk(clk_word),   .rst_n(rst_n), .rst_sync_n(rst_word_n));
    reset_sync tx_reset     (.clk(clk_tx),     .rst_n(rst_n), .rst_sync_n(rst_tx_n));
    reset_sync sample_reset (.clk(clk_sample), .rst_n(rst_n), .rst_sync_n(rst_sample_n));

    // ---------------------------------------------------------------------------
    // Sequence and registers
    // ---------------------------------------------------------------------------

    train_seq #(.LANES(LANES), .ESTIMATE_LOG2(ESTIMATE_LOG2)) sequencer (
        .clk                  (clk_word),
        .rst_n                (rst_word_n),
        .train                (train),
        .dcc_done             (dcc_done),
        .dcc_clean            (dcc_clean),
        .dcc_in_band          (dcc_in_band),
        .dcc_invalid          (dcc_invalid),
        .trim_done            (trim_done),
        .trim_fail            (trim_fail),
        .trim_invalid         (trim_invalid),
        .deskew_done          (deskew_done),
        .deskew_fail          (deskew_fail),
        .align_found          (align_found),
        .align_failed         (align_failed),
        .marker_done          (marker_done),
        .marker_fail          (marker_fail),
        .state_code           (state_code),
        .busy                 (busy),
        .link_up              (link_up),
        .training_start       (training_start),
        .halt                 (halt),
        .dcc_start            (dcc_start),
        .trim_start           (trim_start),
        .track_start          (track_start),
        .lock_start           (lock_start),
        .lane_start           (lane_start),
        .align_start          (align_start),
        .marker_start         (marker_start),
        .fifo_reset           (fifo_reset),
        .pattern              (pattern),
        .flag_dcc_range       (flag_set[0]),
        .flag_sampler_invalid (flag_set[1]),
        .flag_track_fail      (flag_set[2]),
        .flag_lane_fail       (flag_set[3]),
        .flag_align_fail      (flag_set[4]),
        .flag_timeout         (flag_set[5])
    );

    regs #(.LANES(LANES)) registers (
        .clk            (clk_word),
        .rst_n          (rst_word_n),
        .reg_addr       (reg_addr),
        .reg_write      (reg_write),
        .reg_wdata      (reg_wdata),
        .reg_rdata      (reg_rdata),
        .train          (train),
        .loops_hold     (loops_hold),
        .link_up        (link_up),
        .busy           (busy),
        .state_code     (state_code),
        .dcc_limit      (link_up && dcc_at_limit),
        .track_limit    (link_up && track_at_limit),
        .training_start (training_start),
        .flag_set       (flag_set),
        .dcc_code       (dcc_code),
        .common_code    (common_code),
        .track_code     (track_code),
        .codes_per_ui   (codes_per_ui),
        .from_scan      (from_scan),
        .lane_gain      (lane_gain),
        .duty_estimate  (duty_estimate),
        .lane_failed    (lane_failed),
        .lane_codes     (lane_code),
        .lane_trims     (lane_trim),
        .trim_failed    (trim_failed),
        .eye_widths     (eye_widths),
        .error_counts   (error_counts),
        .bit_slips      (bit_slips)
    );

    // ---------------------------------------------------------------------------
    // Transmit
    // ---------------------------------------------------------------------------

    prbs_gen prbs (
        .clk   (clk_word),
        .rst_n (rst_word_n),
        .word  (prbs_word)
    );

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            marker_phase <= '0;
            tx_word      <= '0;
        end else begin
            marker_phase <= marker_phase + 3'd1;
            case (pattern)
                PATTERN_TRAINING: tx_word <= TRAINING_WORD;
                PATTERN_MARKER:   tx_word <= marker_phase == 3'd0 ? MARKER_WORD : TRAINING_WORD;
                default:          tx_word <= prbs_word;
            endcase
        end
    end

    // the clock lane rides as the last lane
    tx_gear #(.LANES(LANES + 1)) gear (
        .clk_word   (clk_word),
        .rst_word_n (rst_word_n),
        .words      ({CLOCK_WORD, {LANES{tx_word}}}),
        .clk_tx     (clk_tx),
        .rst_tx_n   (rst_tx_n),
        .gears      ({tx_clock_word, tx_data})
    );

    // ---------------------------------------------------------------------------
    // Clock loops
    // ---------------------------------------------------------------------------

    dcc_loop #(.ESTIMATE_LOG2(ESTIMATE_LOG2)) duty_loop (
        .clk_sample   (clk_sample),
        .rst_sample_n (rst_sample_n),
        .dcc_sample   (dcc_sample),
        .clk_word     (clk_word),
        .rst_word_n   (rst_word_n),
        .search_start (dcc_start),
        .halt         (halt),
        .background   (link_up && !loops_hold),
        .code         (dcc_code),
        .search_done  (dcc_done),
        .estimate     (duty_estimate),
        .clean_valid  (dcc_clean),
        .in_band      (dcc_in_band),
        .invalid      (dcc_invalid),
        .at_limit     (dcc_at_limit)
    );

    duty_trim #(
        .LANES         (LANES),
        .ESTIMATE_LOG2 (ESTIMATE_LOG2),
        .SAMPLED_LANE  (SAMPLED_LANE)
    ) lane_duty (
        .clk_sample   (clk_sample),
        .rst_sample_n (rst_sample_n),
        .lane_sample  (lane_sample),
        .clk_word     (clk_word),
        .rst_word_n   (rst_word_n),
        .clear        (training_start),
        .start        (trim_start),
        .halt         (halt),
        .codes        (lane_trim),
        .failed       (trim_failed),
        .invalid      (trim_invalid),
        .done         (trim_done),
        .fail         (trim_fail)
    );

    // The quadrature copy's line sits 24 lane codes from the track copy's,
    // 133 ps at ff to 223 ps at ss, so that its sample lies well inside a
    // half period of the forwarded clock at every corner; it goes the other
    // way when the track code leaves no room above.
    localparam logic [5:0] QUAD_OFFSET = 6'd24;

    assign quad_early = track_code > 6'd63 - QUAD_OFFSET;
    assign quad_code  = quad_early ? track_code - QUAD_OFFSET : track_code + QUAD_OFFSET;

    track_loop edge_loop (
        .clk_sample   (clk_sample),
        .rst_sample_n (rst_sample_n),
        .track_sample (track_sample),
        .quad_sample  (quad_sample),
        .clk_word     (clk_word),
        .rst_word_n   (rst_word_n),
        .load         (common_load),
        .load_code    (common_load_code),
        .changed      (track_changed),
        .hold         (locked && (busy || (link_up && !loops_hold))),
        .falling      (lock_falling),
        .quad_early   (quad_early),
        .common_code  (common_code),
        .vote_clean   (vote_clean),
        .vote_high    (vote_high),
        .at_limit     (track_at_limit)
    );

    deskew_search #(.LANES(LANES)) search (
        .clk              (clk_word),
        .rst_n            (rst_word_n),
        .track_start      (track_start),
        .lock_start       (lock_start),
        .lane_start       (lane_start),
        .halt             (halt),
        .vote_clean       (vote_clean),
        .vote_high        (vote_high),
        .common_code      (common_code),
        .common_load      (common_load),
        .common_load_code (common_load_code),
        .track_changed    (track_changed),
        .track_code       (track_code),
        .locked           (locked),
        .lock_falling     (lock_falling),
        .window_error     (window_error),
        .window_ones      (window_ones),
        .window_clear     (window_clear),
        .lane_codes       (lane_code),
        .eye_widths       (eye_widths),
        .lane_failed      (lane_failed),
        .codes_per_ui     (codes_per_ui),
        .from_scan        (from_scan),
        .lane_gain        (lane_gain),
        .done             (deskew_done),
        .fail             (deskew_fail)
    );

    // ---------------------------------------------------------------------------
    // Receive lanes
    // ---------------------------------------------------------------------------

    for (genvar i = 0; i < LANES; i++) begin : receive
        logic [15:0] nominal;
        logic [15:0] swapped;
        logic        ordered_valid;
        logic [15:0] word;
        logic        word_valid;
        logic        swap;
        logic [3:0]  slip;

        rx_gear lane_gear (
            .rst_n         (rst_n),
            .rx_clk        (rx_clk[i]),
            .rx_data       (rx_data[8*i +: 8]),
            .clk_word      (clk_word),
            .rst_word_n    (rst_word_n),
            .fifo_reset    (fifo_reset),
            .swap          (swap),
            .slip          (slip),
            .delay         (word_delays[2*i +: 2]),
            .nominal       (nominal),
            .swapped       (swapped),
            .ordered_valid (ordered_valid),
            .word          (word),
            .word_valid    (word_valid)
        );

        // both interleavings are checked until alignment picks one
        prbs_check check (
            .clk          (clk_word),
            .rst_n        (rst_word_n),
            .nominal      (nominal),
            .swapped      (swapped),
            .word_valid   (ordered_valid),
            .swap         (swap),
            .window_clear (window_clear),
            .count_clear  (training_start),
            .count_enable (link_up),
            .window_error (window_error[2*i +: 2]),
            .window_ones  (window_ones[11*i +: 11]),
            .error_count  (error_counts[16*i +: 16])
        );

        assign bit_slips[5*i +: 5]      = {swap, slip};

        word_align #(.TRAINING_WORD(TRAINING_WORD), .MARKER_WORD(MARKER_WORD)) align (
            .clk         (clk_word),
            .rst_n       (rst_word_n),
            .start       (align_start),
            .halt        (halt),
            .word        (word),
            .word_valid  (word_valid),
            .swap        (swap),
            .slip        (slip),
            .found       (align_found[i]),
            .failed      (align_failed[i]),
            .marker_seen (marker_seen[i])
        );
    end

    marker_align #(.LANES(LANES)) marker_aligner (
        .clk         (clk_word),
        .rst_n       (rst_word_n),
        .start       (marker_start),
        .halt        (halt),
        .lane_mask   (~lane_failed),
        .marker_seen (marker_seen),
        .delays      (word_delays),
        .done        (marker_done),
        .fail        (marker_fail)
    );

endmodule
