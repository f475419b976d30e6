// ==============================================================================
// deskew_search.sv  Track scan, track lock and lane margin scan
// ==============================================================================

`timescale 1ns/1ps

module deskew_search #(
    parameter int LANES = 16
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               track_start,
    input  logic               lock_start,
    input  logic               lane_start,
    input  logic               halt,

    input  logic               vote_clean,
    input  logic               vote_high,
    output logic               common_load,
    output logic [6:0]         common_load_code,
    output logic               track_changed,
    output logic [6:0]         track_code,
    output logic               locked,
    output logic               lock_falling,

    input  logic [2*LANES-1:0] window_error,
    input  logic [11*LANES-1:0] window_ones,
    output logic               window_clear,
    output logic [7*LANES-1:0] lane_codes,
    output logic [12*LANES-1:0] eye_widths,
    output logic [LANES-1:0]   lane_failed,
    output logic [11:0]        codes_per_ui,

    output logic               done,
    output logic               fail
);

    // ---------------------------------------------------------------------------
    // Scan settings
    // ---------------------------------------------------------------------------

    localparam logic [6:0]  MID_CODE    = 7'd64;
    localparam logic [4:0]  GUARD_CODES = 5'd16;
    localparam logic [6:0]  SKIP_WORDS  = 7'd16;
    localparam logic [6:0]  CHECK_WORDS = 7'd64;
    localparam logic [10:0] ONES_LOW    = 11'd400;    // per 1024 bits
    localparam logic [10:0] ONES_HIGH   = 11'd620;

    typedef enum logic [4:0] {
        IDLE,
        TRACK_REFERENCE,
        TRACK_FIRST_EDGE,
        TRACK_FIRST_HALF,
        TRACK_SECOND_EDGE,
        TRACK_SECOND_HALF,
        LOCK_REFERENCE,
        LOCK_SWEEP,
        LANE_SKIP,
        LANE_CHECK,
        LANE_EVALUATE,
        LANE_DIVIDE
    } state_t;

    state_t      state;
    logic        last_high;
    logic [4:0]  guard;
    logic        flip;
    logic [6:0]  common;
    logic [6:0]  first_count;
    logic [6:0]  best_code;
    logic [6:0]  best_offset;
    logic        best_found;
    logic        best_falling;
    logic [6:0]  scan_code;
    logic [6:0]  word_count;

    // per lane run records
    logic [6:0]  run_start    [LANES];
    logic        in_run       [LANES];
    logic        closed_left  [LANES];
    logic        run_found    [LANES];
    logic [6:0]  run_centre   [LANES];
    logic [7:0]  run_length   [LANES];
    logic [6:0]  run_offset   [LANES];
    logic [LANES-1:0] lane_pass;
    logic [LANES-1:0] lane_missing;

    // divider
    localparam int LANE_BITS = LANES > 1 ? $clog2(LANES) : 1;

    logic                 closer;
    logic [LANE_BITS-1:0] divide_lane;
    logic                 quotient_bit;
    logic [19:0] quotient_next;
    logic [4:0]  divide_bit;
    logic [19:0] quotient;
    logic [11:0] remainder;
    logic [12:0] remainder_shifted;
    logic [19:0] numerator;

    // ---------------------------------------------------------------------------
    // Helpers
    // ---------------------------------------------------------------------------

    function automatic logic [6:0] distance(input logic [6:0] code);
        return code >= MID_CODE ? code - MID_CODE : MID_CODE - code;
    endfunction

    // centre of a run that ended on the code before last_code
    function automatic logic [6:0] centre(input logic [6:0] first_code, input logic [6:0] last_code);
        logic [7:0] sum;
        sum = 8'(first_code) + 8'(last_code) - 8'd1;
        return 7'(sum >> 1);
    endfunction

    for (genvar i = 0; i < LANES; i++) begin : lane_checks
        assign lane_missing[i] = !run_found[i];
        assign lane_pass[i]    = !(&window_error[2*i +: 2])
                                 && window_ones[11*i +: 11] >= ONES_LOW
                                 && window_ones[11*i +: 11] <= ONES_HIGH;
    end

    // Votes near an edge are noisy, so after an edge is taken the next
    // GUARD_CODES steps only follow the level.
    assign flip              = vote_high != last_high && guard == 5'd0;
    assign closer            = flip && (!best_found || distance(common) < best_offset);
    assign numerator         = {run_length[divide_lane], 12'd0};
    assign remainder_shifted = {remainder[11:0], numerator[divide_bit]};
    assign quotient_bit      = remainder_shifted >= {1'b0, codes_per_ui};
    assign quotient_next     = quotient | (20'(quotient_bit) << divide_bit);
    assign window_clear      = state == LANE_SKIP;

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            last_high        <= 1'b0;
            guard            <= '0;
            common           <= MID_CODE;
            common_load      <= 1'b0;
            common_load_code <= MID_CODE;
            track_changed    <= 1'b0;
            track_code       <= '0;
            locked           <= 1'b0;
            lock_falling     <= 1'b0;
            first_count      <= '0;
            best_code        <= MID_CODE;
            best_offset      <= '0;
            best_found       <= 1'b0;
            best_falling     <= 1'b0;
            scan_code        <= '0;
            word_count       <= '0;
            codes_per_ui     <= '0;
            lane_codes       <= {LANES{MID_CODE}};
            eye_widths       <= '0;
            lane_failed      <= '0;
            divide_lane      <= '0;
            divide_bit       <= '0;
            quotient         <= '0;
            remainder        <= '0;
            done             <= 1'b0;
            fail             <= 1'b0;
            for (int i = 0; i < LANES; i++) begin
                run_start[i]   <= '0;
                in_run[i]      <= 1'b0;
                closed_left[i] <= 1'b0;
                run_found[i]   <= 1'b0;
                run_centre[i]  <= MID_CODE;
                run_length[i]  <= '0;
                run_offset[i]  <= '0;
            end
        end else begin
            common_load   <= 1'b0;
            track_changed <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;

            // an edge, then the half period to the next one
            if (track_start) begin
                state            <= TRACK_REFERENCE;
                locked           <= 1'b0;
                common           <= '0;
                common_load      <= 1'b1;
                common_load_code <= '0;
                track_code       <= '0;

            // the edge nearest mid-code at track code 64
            end else if (lock_start) begin
                state            <= LOCK_REFERENCE;
                locked           <= 1'b0;
                best_found       <= 1'b0;
                common           <= '0;
                common_load      <= 1'b1;
                common_load_code <= '0;
                track_code       <= MID_CODE;

            // every lane at once
            end else if (lane_start) begin
                state       <= LANE_SKIP;
                scan_code   <= '0;
                word_count  <= '0;
                lane_codes  <= '0;
                lane_failed <= '0;
                eye_widths  <= '0;
                for (int i = 0; i < LANES; i++) begin
                    in_run[i]    <= 1'b0;
                    run_found[i] <= 1'b0;
                    run_length[i] <= '0;
                end

            end else if (halt) begin
                state  <= IDLE;
                locked <= 1'b0;

            end else begin
                if (vote_clean && guard != 5'd0) begin
                    guard     <= guard - 5'd1;
                    last_high <= vote_high;
                end

                case (state)

                    // ---------------------------------------------------------
                    // Track scan
                    // ---------------------------------------------------------

                    TRACK_REFERENCE: if (vote_clean) begin
                        last_high <= vote_high;
                        guard     <= '0;
                        state     <= TRACK_FIRST_EDGE;
                    end

                    TRACK_FIRST_EDGE, TRACK_SECOND_EDGE: if (vote_clean) begin
                        if (flip) begin
                            last_high <= vote_high;
                            guard     <= GUARD_CODES;
                            if (state == TRACK_FIRST_EDGE) state <= TRACK_FIRST_HALF;
                            else                           state <= TRACK_SECOND_HALF;
                        end else if (common == 7'd127) begin
                            fail  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            common           <= common + 7'd1;
                            common_load      <= 1'b1;
                            common_load_code <= common + 7'd1;
                        end
                    end

                    TRACK_FIRST_HALF: if (vote_clean) begin
                        if (flip) begin
                            first_count   <= track_code;
                            track_code    <= '0;
                            track_changed <= 1'b1;
                            guard         <= GUARD_CODES;
                            state         <= TRACK_SECOND_EDGE;
                        end else if (track_code == 7'd127) begin
                            fail  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            track_code    <= track_code + 7'd1;
                            track_changed <= 1'b1;
                        end
                    end

                    TRACK_SECOND_HALF: if (vote_clean) begin
                        if (flip) begin
                            codes_per_ui  <= {4'd0, 8'(first_count) + 8'(track_code)} << 3;
                            track_code    <= '0;
                            track_changed <= 1'b1;
                            done          <= 1'b1;
                            state         <= IDLE;
                        end else if (track_code == 7'd127) begin
                            fail  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            track_code    <= track_code + 7'd1;
                            track_changed <= 1'b1;
                        end
                    end

                    // ---------------------------------------------------------
                    // Track lock
                    // ---------------------------------------------------------

                    LOCK_REFERENCE: if (vote_clean) begin
                        last_high        <= vote_high;
                        guard            <= '0;
                        common           <= 7'd1;
                        common_load      <= 1'b1;
                        common_load_code <= 7'd1;
                        state            <= LOCK_SWEEP;
                    end

                    LOCK_SWEEP: if (vote_clean) begin
                        if (flip) begin
                            last_high <= vote_high;
                            guard     <= GUARD_CODES;
                        end
                        if (closer) begin
                            best_found   <= 1'b1;
                            best_code    <= common;
                            best_offset  <= distance(common);
                            best_falling <= !vote_high;
                        end
                        if (common != 7'd127) begin
                            common           <= common + 7'd1;
                            common_load      <= 1'b1;
                            common_load_code <= common + 7'd1;
                        end else if (best_found || closer) begin
                            common_load      <= 1'b1;
                            common_load_code <= closer ? common : best_code;
                            lock_falling     <= closer ? !vote_high : best_falling;
                            locked           <= 1'b1;
                            done             <= 1'b1;
                            state            <= IDLE;
                        end else begin
                            fail  <= 1'b1;
                            state <= IDLE;
                        end
                    end

                    // ---------------------------------------------------------
                    // Lane scan
                    // ---------------------------------------------------------

                    LANE_SKIP: begin
                        lane_codes <= {LANES{scan_code}};
                        word_count <= word_count + 7'd1;
                        if (word_count == SKIP_WORDS - 7'd1) begin
                            word_count <= '0;
                            state      <= LANE_CHECK;
                        end
                    end

                    LANE_CHECK: begin
                        word_count <= word_count + 7'd1;
                        if (word_count == CHECK_WORDS - 7'd1) begin
                            word_count <= '0;
                            state      <= LANE_EVALUATE;
                        end
                    end

                    // A run counts only with a failing code on both sides.
                    LANE_EVALUATE: begin
                        for (int i = 0; i < LANES; i++) begin
                            if (lane_pass[i] && !in_run[i]) begin
                                in_run[i]      <= 1'b1;
                                run_start[i]   <= scan_code;
                                closed_left[i] <= scan_code != 7'd0;
                            end else if (!lane_pass[i] && in_run[i]) begin
                                in_run[i] <= 1'b0;
                                if (closed_left[i]
                                    && (!run_found[i] || distance(centre(run_start[i], scan_code)) < run_offset[i])) begin
                                    run_found[i]  <= 1'b1;
                                    run_centre[i] <= centre(run_start[i], scan_code);
                                    run_offset[i] <= distance(centre(run_start[i], scan_code));
                                    run_length[i] <= 8'(scan_code) - 8'(run_start[i]);
                                end
                            end
                        end
                        if (scan_code == 7'd127) begin
                            divide_lane <= '0;
                            divide_bit  <= 5'd19;
                            remainder   <= '0;
                            quotient    <= '0;
                            state       <= LANE_DIVIDE;
                        end else begin
                            scan_code <= scan_code + 7'd1;
                            state     <= LANE_SKIP;
                        end
                    end

                    // eye width in UI times 256 is 4096 codes / codes_per_ui
                    LANE_DIVIDE: begin
                        remainder <= 12'(quotient_bit ? remainder_shifted - {1'b0, codes_per_ui} : remainder_shifted);
                        quotient  <= quotient_next;
                        if (divide_bit != 5'd0) begin
                            divide_bit <= divide_bit - 5'd1;
                        end else begin
                            lane_codes[7*divide_lane +: 7]   <= run_found[divide_lane] ? run_centre[divide_lane] : MID_CODE;
                            lane_failed[divide_lane]         <= !run_found[divide_lane];
                            eye_widths[12*divide_lane +: 12] <= !run_found[divide_lane]  ? 12'd0
                                                              : |quotient_next[19:12]    ? 12'hFFF
                                                              : quotient_next[11:0];
                            divide_lane <= divide_lane + 1'b1;
                            divide_bit  <= 5'd19;
                            remainder   <= '0;
                            quotient    <= '0;
                            if (32'(divide_lane) == LANES - 1) begin
                                done  <= 1'b1;
                                fail  <= |lane_missing;
                                state <= IDLE;
                            end
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
