// ==============================================================================
// deskew_search.sv  Track scan, lock, gain and lane margin scan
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
    input  logic [6:0]         common_code,
    output logic               common_load,
    output logic [6:0]         common_load_code,
    output logic               track_changed,
    output logic [5:0]         track_code,
    output logic               locked,
    output logic               lock_falling,

    input  logic [2*LANES-1:0] window_error,
    input  logic [11*LANES-1:0] window_ones,
    output logic               window_clear,
    output logic [6*LANES-1:0] lane_codes,
    output logic [12*LANES-1:0] eye_widths,
    output logic [LANES-1:0]   lane_failed,
    output logic [11:0]        codes_per_ui,
    output logic               from_scan,
    output logic [10:0]        lane_gain,

    output logic               done,
    output logic               fail
);

    // ---------------------------------------------------------------------------
    // Settings
    // ---------------------------------------------------------------------------

    // Positions and offsets on the common line are in sixteenths of a code
    // (Q4), like codes_per_ui. lane_gain is common codes per lane code times
    // 1536, the sum of 32 votes at each of two track codes 48 apart. The
    // track copy goes from the lower code to the upper one through mid-code,
    // so that no step moves the sampling point by more than GAIN_STEP codes,
    // 222 ps at ss, well inside the 420 ps shorter half of a 42 or 58 %
    // forwarded clock; past the next edge, of the other polarity, the loop
    // would step the wrong way.
    typedef logic signed [13:0] q4_t;

    localparam logic [6:0]  COMMON_MID   = 7'd64;
    localparam logic [6:0]  COMMON_TOP   = 7'd127;
    localparam logic [5:0]  TRACK_MID    = 6'd32;
    localparam logic [5:0]  TRACK_TOP    = 6'd63;
    localparam logic [5:0]  GAIN_STEP    = 6'd24;
    localparam logic [4:0]  GUARD_CODES  = 5'd4;
    localparam logic [5:0]  SETTLE_VOTES = 6'd40;
    localparam logic [5:0]  SUM_VOTES    = 6'd32;
    localparam logic [6:0]  SKIP_WORDS   = 7'd16;
    localparam logic [6:0]  CHECK_WORDS  = 7'd64;
    localparam logic [10:0] ONES_LOW     = 11'd400;    // per 1024 bits
    localparam logic [10:0] ONES_HIGH    = 11'd620;
    localparam logic [7:0]  MIN_RUN      = 8'd8;

    localparam q4_t MID_POSITION = q4_t'(1024);

    typedef enum logic [4:0] {
        IDLE,
        HALF_REFERENCE,
        HALF_SWEEP,
        LOCK_REFERENCE,
        LOCK_SWEEP,
        GAIN_SETTLE,
        GAIN_SUM,
        LANE_SKIP,
        LANE_CHECK,
        LANE_EVALUATE,
        SPAN_GATHER,
        SPAN_START,
        SPAN_DIVIDE,
        MEAN_GATHER,
        MEAN_FOLD,
        MEAN_START,
        MEAN_DIVIDE,
        MEAN_PLACE,
        MEAN_PLACE_FOLD,
        RELOCK_DIVIDE,
        RELOCK_SETTLE,
        RELOCK_SUM,
        LANE_RESIDUAL,
        LANE_RESIDUAL_FOLD,
        LANE_CODE_DIVIDE,
        LANE_WIDTH_DIVIDE
    } state_t;

    state_t      state;
    logic        last_high;
    logic [4:0]  guard;
    logic        flip;
    logic [6:0]  common;

    // codes per UI
    logic        want_high;
    logic        shifted;
    logic        started;
    logic [6:0]  half_start;
    logic [6:0]  high_codes;

    // lock and relock
    logic        relock;
    q4_t         target;
    logic [6:0]  best_code;
    q4_t         best_offset;
    logic        best_found;
    logic        best_falling;
    logic        closer;
    logic [6:0]  lock_code;
    q4_t         lock_position;

    // gain and averaged loop code
    logic        gain_high;
    logic        gain_centre;
    logic [5:0]  vote_count;
    logic [11:0] code_sum;
    logic [11:0] low_sum;
    logic [11:0] sum_next;
    logic [12:0] gain_next;

    // lane scan
    logic [6:0]  scan_code;
    logic [6:0]  word_count;
    logic [6:0]  run_start    [LANES];
    logic        in_run       [LANES];
    logic        closed_left  [LANES];
    logic        run_found    [LANES];
    logic [7:0]  run_centre   [LANES];     // first plus last passing code
    logic [7:0]  run_length   [LANES];
    logic [8:0]  run_distance [LANES];     // half codes from the lock
    logic [6:0]  first_start  [LANES];
    logic [6:0]  last_start   [LANES];
    logic [2:0]  start_count  [LANES];
    logic [LANES-1:0] start_taken;
    logic [10:0] span_sum;
    logic [6:0]  span_count;
    logic [LANES-1:0] lane_pass;
    logic [LANES-1:0] lane_missing;
    logic [8:0]  lock_half;

    // offsets after the scan
    localparam int LANE_BITS = LANES > 1 ? $clog2(LANES) : 1;

    logic [LANE_BITS-1:0] lane;
    logic        have_reference;
    q4_t         reference;
    logic signed [15:0] offset_sum;
    logic [15:0] offset_magnitude;
    logic [4:0]  found_count;
    q4_t         final_position;
    q4_t         actual_position;
    q4_t         residual;
    q4_t         fold_value;
    q4_t         half_ui;
    logic        fold_ready;
    q4_t         centre_position;
    logic [7:0]  lane_step;

    // divider
    logic        divide_start;
    logic [19:0] divide_numerator;
    logic [11:0] divide_denominator;
    logic        divide_done;
    logic [19:0] quotient;

    // ---------------------------------------------------------------------------
    // Helpers
    // ---------------------------------------------------------------------------

    // edge between the code before a flip and the flip code
    function automatic q4_t edge_position(input logic [6:0] code);
        return q4_t'({code, 4'd0}) - q4_t'(8);
    endfunction

    function automatic q4_t magnitude(input q4_t value);
        return value < 0 ? -value : value;
    endfunction

    // half codes between a run centre, as first plus last code, and the lock
    function automatic logic [8:0] half_distance(input logic [7:0] centre_sum, input logic [8:0] lock);
        return {1'b0, centre_sum} >= lock ? {1'b0, centre_sum} - lock : lock - {1'b0, centre_sum};
    endfunction

    // rounded numerator for common Q4 over lane_gain, giving lane codes
    function automatic logic [19:0] to_lane(input q4_t value, input logic [10:0] gain);
        return 20'(magnitude(value)) * 20'd192 + 20'(gain);
    endfunction

    // A run start counts for the scan's own codes per UI once the run has
    // passed MIN_RUN codes after a failing one, so that a lane flickering at
    // an eye edge adds no start.
    for (genvar i = 0; i < LANES; i++) begin : lane_checks
        assign lane_pass[i]   = !(&window_error[2*i +: 2])
                                && window_ones[11*i +: 11] >= ONES_LOW
                                && window_ones[11*i +: 11] <= ONES_HIGH;
        assign start_taken[i] = lane_pass[i] && in_run[i] && closed_left[i]
                                && 8'(scan_code) - 8'(run_start[i]) == MIN_RUN - 8'd1;
        assign lane_missing[i] = !run_found[i];
    end

    // Votes near an edge are noisy, so after an edge is taken the next
    // GUARD_CODES steps only follow the level.
    assign flip             = vote_high != last_high && guard == 5'd0;
    assign closer           = flip && (!best_found || magnitude(edge_position(common) - target) < best_offset);
    assign window_clear     = state == LANE_SKIP;
    assign centre_position  = q4_t'({run_centre[lane], 3'd0});
    assign lock_half        = {lock_code, 1'b0} - 9'd1;
    assign offset_magnitude = offset_sum < 0 ? 16'(-offset_sum) : 16'(offset_sum);
    assign lane_step        = quotient[19:8] == '0 ? quotient[7:0] : 8'hFF;
    assign sum_next         = code_sum + 12'(common_code);
    assign gain_next        = 13'(low_sum) - 13'(sum_next);

    // Folding into minus half to plus half a UI takes one UI a cycle.
    assign half_ui    = q4_t'({3'd0, codes_per_ui[11:1]});
    assign fold_ready = fold_value <= half_ui && fold_value > -half_ui;

    serial_divider #(.NUMERATOR(20), .DENOMINATOR(12)) divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (divide_numerator),
        .denominator (divide_denominator),
        .done        (divide_done),
        .quotient    (quotient)
    );

    // ---------------------------------------------------------------------------
    // Sequence
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state              <= IDLE;
            last_high          <= 1'b0;
            guard              <= '0;
            common             <= COMMON_MID;
            common_load        <= 1'b0;
            common_load_code   <= COMMON_MID;
            track_changed      <= 1'b0;
            track_code         <= TRACK_MID;
            locked             <= 1'b0;
            lock_falling       <= 1'b0;
            want_high          <= 1'b1;
            shifted            <= 1'b0;
            started            <= 1'b0;
            half_start         <= '0;
            high_codes         <= '0;
            relock             <= 1'b0;
            target             <= MID_POSITION;
            best_code          <= COMMON_MID;
            best_offset        <= '0;
            best_found         <= 1'b0;
            best_falling       <= 1'b0;
            lock_code          <= COMMON_MID;
            lock_position      <= MID_POSITION;
            gain_high          <= 1'b0;
            gain_centre        <= 1'b0;
            vote_count         <= '0;
            code_sum           <= '0;
            low_sum            <= '0;
            lane_gain          <= '0;
            scan_code          <= '0;
            word_count         <= '0;
            codes_per_ui       <= '0;
            from_scan          <= 1'b0;
            span_sum           <= '0;
            span_count         <= '0;
            lane_codes         <= {LANES{TRACK_MID}};
            eye_widths         <= '0;
            lane_failed        <= '0;
            lane               <= '0;
            have_reference     <= 1'b0;
            reference          <= '0;
            offset_sum         <= '0;
            found_count        <= '0;
            final_position     <= MID_POSITION;
            actual_position    <= MID_POSITION;
            residual           <= '0;
            fold_value         <= '0;
            divide_start       <= 1'b0;
            divide_numerator   <= '0;
            divide_denominator <= '0;
            done               <= 1'b0;
            fail               <= 1'b0;
            for (int i = 0; i < LANES; i++) begin
                run_start[i]    <= '0;
                in_run[i]       <= 1'b0;
                closed_left[i]  <= 1'b0;
                run_found[i]    <= 1'b0;
                run_centre[i]   <= '0;
                run_length[i]   <= '0;
                run_distance[i] <= '0;
                first_start[i]  <= '0;
                last_start[i]   <= '0;
                start_count[i]  <= '0;
            end
        end else begin
            common_load   <= 1'b0;
            track_changed <= 1'b0;
            divide_start  <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;

            // high time, then low time, each from an edge near the line's start
            if (track_start) begin
                state            <= HALF_REFERENCE;
                locked           <= 1'b0;
                want_high        <= 1'b1;
                shifted          <= 1'b0;
                common           <= '0;
                common_load      <= 1'b1;
                common_load_code <= '0;
                track_code       <= '0;
                track_changed    <= 1'b1;

            // the edge nearest mid-code at the track copy's mid-code
            end else if (lock_start) begin
                state            <= LOCK_REFERENCE;
                locked           <= 1'b0;
                relock           <= 1'b0;
                target           <= MID_POSITION;
                best_found       <= 1'b0;
                common           <= '0;
                common_load      <= 1'b1;
                common_load_code <= '0;
                track_code       <= TRACK_MID;
                track_changed    <= 1'b1;

            // every lane at once on the common line, loop held
            end else if (lane_start) begin
                state            <= LANE_SKIP;
                locked           <= 1'b0;
                scan_code        <= '0;
                word_count       <= '0;
                common_load      <= 1'b1;
                common_load_code <= '0;
                lane_codes       <= {LANES{TRACK_MID}};
                lane_failed      <= '0;
                eye_widths       <= '0;
                for (int i = 0; i < LANES; i++) begin
                    in_run[i]      <= 1'b0;
                    run_found[i]   <= 1'b0;
                    run_length[i]  <= '0;
                    start_count[i] <= '0;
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
                    // Codes per UI
                    // ---------------------------------------------------------

                    HALF_REFERENCE: if (vote_clean) begin
                        last_high <= vote_high;
                        guard     <= '0;
                        started   <= 1'b0;
                        state     <= HALF_SWEEP;
                    end

                    // An edge too far in for the half period after it is
                    // moved towards the start by the whole track line.
                    HALF_SWEEP: if (vote_clean) begin
                        if (flip) begin
                            last_high <= vote_high;
                            guard     <= GUARD_CODES;
                        end
                        if (flip && started) begin
                            common           <= '0;
                            common_load      <= 1'b1;
                            common_load_code <= '0;
                            track_code       <= '0;
                            track_changed    <= 1'b1;
                            if (want_high) begin
                                high_codes <= common - half_start;
                                want_high  <= 1'b0;
                                shifted    <= 1'b0;
                                state      <= HALF_REFERENCE;
                            end else begin
                                codes_per_ui <= {4'd0, 8'(high_codes) + 8'(common - half_start)} << 3;
                                from_scan    <= 1'b0;
                                done         <= 1'b1;
                                state        <= IDLE;
                            end
                        end else begin
                            if (flip && vote_high == want_high) begin
                                started    <= 1'b1;
                                half_start <= common;
                            end
                            if (common != COMMON_TOP) begin
                                common           <= common + 7'd1;
                                common_load      <= 1'b1;
                                common_load_code <= common + 7'd1;
                            end else if (!shifted) begin
                                shifted          <= 1'b1;
                                common           <= '0;
                                common_load      <= 1'b1;
                                common_load_code <= '0;
                                track_code       <= TRACK_TOP;
                                track_changed    <= 1'b1;
                                state            <= HALF_REFERENCE;
                            end else begin
                                codes_per_ui <= '0;
                                from_scan    <= 1'b1;
                                done         <= 1'b1;
                                state        <= IDLE;
                            end
                        end
                    end

                    // ---------------------------------------------------------
                    // Lock on the edge nearest the target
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
                            best_offset  <= magnitude(edge_position(common) - target);
                            best_falling <= !vote_high;
                        end
                        if (common != COMMON_TOP) begin
                            common           <= common + 7'd1;
                            common_load      <= 1'b1;
                            common_load_code <= common + 7'd1;
                        end else if (!(best_found || closer)) begin
                            fail  <= 1'b1;
                            state <= IDLE;
                        end else if (!relock) begin
                            common_load      <= 1'b1;
                            common_load_code <= closer ? common : best_code;
                            lock_code        <= closer ? common : best_code;
                            lock_position    <= edge_position(closer ? common : best_code);
                            lock_falling     <= closer ? !vote_high : best_falling;
                            locked           <= 1'b1;
                            gain_high        <= 1'b0;
                            gain_centre      <= 1'b0;
                            vote_count       <= '0;
                            track_code       <= TRACK_MID - GAIN_STEP;
                            track_changed    <= 1'b1;
                            state            <= GAIN_SETTLE;
                        end else begin
                            divide_start       <= 1'b1;
                            divide_numerator   <= to_lane(edge_position(closer ? common : best_code)
                                                          - final_position, lane_gain);
                            divide_denominator <= {lane_gain, 1'b0};
                            state              <= RELOCK_DIVIDE;
                        end
                    end

                    // ---------------------------------------------------------
                    // Gain: track copy stepped evenly about mid-code
                    // ---------------------------------------------------------

                    // On the way up, the loop settles at mid-code before
                    // the track copy takes the upper setting.
                    GAIN_SETTLE: if (vote_clean) begin
                        vote_count <= vote_count + 6'd1;
                        if (vote_count == SETTLE_VOTES - 6'd1) begin
                            vote_count <= '0;
                            code_sum   <= '0;
                            if (gain_centre) begin
                                gain_centre   <= 1'b0;
                                track_code    <= TRACK_MID + GAIN_STEP;
                                track_changed <= 1'b1;
                            end else begin
                                state <= GAIN_SUM;
                            end
                        end
                    end

                    // Each setting lies GAIN_STEP track codes from mid-code,
                    // which the loop follows within SETTLE_VOTES at one code
                    // a vote.
                    GAIN_SUM: if (vote_clean) begin
                        vote_count <= vote_count + 6'd1;
                        code_sum   <= sum_next;
                        if (vote_count == SUM_VOTES - 6'd1) begin
                            vote_count    <= '0;
                            track_changed <= 1'b1;
                            if (!gain_high) begin
                                low_sum     <= sum_next;
                                gain_high   <= 1'b1;
                                gain_centre <= 1'b1;
                                track_code  <= TRACK_MID;
                                state       <= GAIN_SETTLE;
                            end else begin
                                track_code       <= TRACK_MID;
                                common_load      <= 1'b1;
                                common_load_code <= lock_code;
                                state            <= IDLE;
                                if (!gain_next[12] && gain_next != '0 && !gain_next[11]) begin
                                    lane_gain <= gain_next[10:0];
                                    done      <= 1'b1;
                                end else begin
                                    lane_gain <= '0;
                                    locked    <= 1'b0;
                                    fail      <= 1'b1;
                                end
                            end
                        end
                    end

                    // ---------------------------------------------------------
                    // Lane scan
                    // ---------------------------------------------------------

                    LANE_SKIP: begin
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

                    // A run counts only with a failing code on both sides;
                    // of those, each lane keeps the one nearest the lock.
                    LANE_EVALUATE: begin
                        for (int i = 0; i < LANES; i++) begin
                            if (start_taken[i]) begin
                                if (start_count[i] == 3'd0) first_start[i] <= run_start[i];
                                last_start[i]  <= run_start[i];
                                start_count[i] <= start_count[i] == 3'd7 ? 3'd7 : start_count[i] + 3'd1;
                            end
                            if (lane_pass[i] && !in_run[i]) begin
                                in_run[i]      <= 1'b1;
                                run_start[i]   <= scan_code;
                                closed_left[i] <= scan_code != 7'd0;
                            end else if (!lane_pass[i] && in_run[i]) begin
                                in_run[i] <= 1'b0;
                                if (closed_left[i]
                                    && (!run_found[i]
                                        || half_distance(8'(run_start[i]) + 8'(scan_code) - 8'd1, lock_half)
                                           < run_distance[i])) begin
                                    run_found[i]    <= 1'b1;
                                    run_centre[i]   <= 8'(run_start[i]) + 8'(scan_code) - 8'd1;
                                    run_length[i]   <= 8'(scan_code) - 8'(run_start[i]);
                                    run_distance[i] <= half_distance(8'(run_start[i]) + 8'(scan_code) - 8'd1,
                                                                     lock_half);
                                end
                            end
                        end
                        if (scan_code == COMMON_TOP) begin
                            lane           <= '0;
                            have_reference <= 1'b0;
                            reference      <= '0;
                            offset_sum     <= '0;
                            found_count    <= '0;
                            span_sum       <= '0;
                            span_count     <= '0;
                            if (codes_per_ui == '0) state <= SPAN_GATHER;
                            else                    state <= MEAN_GATHER;
                        end else begin
                            scan_code        <= scan_code + 7'd1;
                            common_load      <= 1'b1;
                            common_load_code <= scan_code + 7'd1;
                            state            <= LANE_SKIP;
                        end
                    end

                    // ---------------------------------------------------------
                    // Codes per UI from the scan
                    // ---------------------------------------------------------

                    // Run starts of one lane lie whole UIs apart. This stands
                    // in when the track path could not hold a half period.
                    SPAN_GATHER: begin
                        if (start_count[lane] > 3'd1) begin
                            span_sum   <= span_sum + 11'(last_start[lane] - first_start[lane]);
                            span_count <= span_count + 7'(start_count[lane] - 3'd1);
                        end
                        if (32'(lane) == LANES - 1) begin
                            lane  <= '0;
                            state <= SPAN_START;
                        end else begin
                            lane <= lane + 1'b1;
                        end
                    end

                    SPAN_START: begin
                        divide_start       <= 1'b1;
                        divide_numerator   <= 20'(span_sum) * 20'd32 + 20'(span_count);
                        divide_denominator <= 12'(span_count) * 12'd2;
                        state              <= SPAN_DIVIDE;
                    end

                    SPAN_DIVIDE: if (divide_done) begin
                        if (quotient[19:12] != '0 || quotient[11:0] == '0) begin
                            common_load      <= 1'b1;
                            common_load_code <= lock_code;
                            locked           <= 1'b1;
                            lane_failed      <= '1;
                            done             <= 1'b1;
                            fail             <= 1'b1;
                            state            <= IDLE;
                        end else begin
                            codes_per_ui <= quotient[11:0];
                            state        <= MEAN_GATHER;
                        end
                    end

                    // ---------------------------------------------------------
                    // Mean offset of the lanes from the lock
                    // ---------------------------------------------------------

                    // Offsets are folded against the first lane found, so
                    // that lanes on both sides of half a UI do not split.
                    MEAN_GATHER: begin
                        fold_value <= centre_position - lock_position - reference;
                        if (run_found[lane]) begin
                            state <= MEAN_FOLD;
                        end else if (32'(lane) != LANES - 1) begin
                            lane <= lane + 1'b1;
                        end else if (found_count == 5'd0) begin
                            common_load      <= 1'b1;
                            common_load_code <= lock_code;
                            locked           <= 1'b1;
                            lane_failed      <= '1;
                            done             <= 1'b1;
                            fail             <= 1'b1;
                            state            <= IDLE;
                        end else begin
                            state <= MEAN_START;
                        end
                    end

                    MEAN_FOLD: begin
                        if (!fold_ready) begin
                            fold_value <= fold_value > 0 ? fold_value - q4_t'(codes_per_ui)
                                                         : fold_value + q4_t'(codes_per_ui);
                        end else begin
                            have_reference <= 1'b1;
                            found_count    <= found_count + 5'd1;
                            if (!have_reference) reference  <= fold_value;
                            else                 offset_sum <= offset_sum + 16'(fold_value);
                            if (32'(lane) != LANES - 1) begin
                                lane  <= lane + 1'b1;
                                state <= MEAN_GATHER;
                            end else begin
                                state <= MEAN_START;
                            end
                        end
                    end

                    MEAN_START: begin
                        divide_start       <= 1'b1;
                        divide_numerator   <= 20'(offset_magnitude) * 20'd2 + 20'(found_count);
                        divide_denominator <= 12'(found_count) * 12'd2;
                        state              <= MEAN_DIVIDE;
                    end

                    MEAN_DIVIDE: if (divide_done) begin
                        reference <= offset_sum < 0 ? reference - q4_t'(quotient) : reference + q4_t'(quotient);
                        state     <= MEAN_PLACE;
                    end

                    // The lanes' centre nearest mid-code leaves the common
                    // line room for drift both ways.
                    MEAN_PLACE: begin
                        fold_value <= lock_position + reference - MID_POSITION;
                        state      <= MEAN_PLACE_FOLD;
                    end

                    MEAN_PLACE_FOLD: begin
                        if (!fold_ready) begin
                            fold_value <= fold_value > 0 ? fold_value - q4_t'(codes_per_ui)
                                                         : fold_value + q4_t'(codes_per_ui);
                        end else begin
                            final_position   <= MID_POSITION + fold_value;
                            target           <= MID_POSITION + fold_value;
                            relock           <= 1'b1;
                            best_found       <= 1'b0;
                            common           <= '0;
                            common_load      <= 1'b1;
                            common_load_code <= '0;
                            state            <= LOCK_REFERENCE;
                        end
                    end

                    // ---------------------------------------------------------
                    // Track copy takes the offset, loop relocks
                    // ---------------------------------------------------------

                    RELOCK_DIVIDE: if (divide_done) begin
                        if ((edge_position(best_code) < final_position && 8'(quotient) > 8'(TRACK_MID))
                            || (edge_position(best_code) >= final_position
                                && 8'(quotient) > 8'(TRACK_TOP - TRACK_MID))
                            || quotient[19:8] != '0) begin
                            common_load      <= 1'b1;
                            common_load_code <= lock_code;
                            locked           <= 1'b1;
                            done             <= 1'b1;
                            fail             <= 1'b1;
                            state            <= IDLE;
                        end else begin
                            track_code       <= edge_position(best_code) < final_position
                                                ? TRACK_MID - 6'(quotient) : TRACK_MID + 6'(quotient);
                            track_changed    <= 1'b1;
                            common           <= 7'((final_position + q4_t'(8)) >>> 4);
                            common_load      <= 1'b1;
                            common_load_code <= 7'((final_position + q4_t'(8)) >>> 4);
                            lock_falling     <= best_falling;
                            locked           <= 1'b1;
                            vote_count       <= '0;
                            state            <= RELOCK_SETTLE;
                        end
                    end

                    RELOCK_SETTLE: if (vote_clean) begin
                        vote_count <= vote_count + 6'd1;
                        if (vote_count == SETTLE_VOTES - 6'd1) begin
                            vote_count <= '0;
                            code_sum   <= '0;
                            state      <= RELOCK_SUM;
                        end
                    end

                    RELOCK_SUM: if (vote_clean) begin
                        vote_count <= vote_count + 6'd1;
                        code_sum   <= sum_next;
                        if (vote_count == SUM_VOTES - 6'd1) begin
                            vote_count      <= '0;
                            if (|lane_missing) actual_position <= q4_t'({3'd0, 7'((sum_next + 12'd16) >> 5), 4'd0});
                            else               actual_position <= q4_t'({3'd0, sum_next[11:1]});
                            lane            <= '0;
                            state           <= LANE_RESIDUAL;
                        end
                    end

                    // ---------------------------------------------------------
                    // Lane codes and eye widths
                    // ---------------------------------------------------------

                    LANE_RESIDUAL: begin
                        fold_value <= centre_position - actual_position;
                        state      <= LANE_RESIDUAL_FOLD;
                    end

                    LANE_RESIDUAL_FOLD: begin
                        if (!fold_ready) begin
                            fold_value <= fold_value > 0 ? fold_value - q4_t'(codes_per_ui)
                                                         : fold_value + q4_t'(codes_per_ui);
                        end else begin
                            residual           <= fold_value;
                            divide_start       <= 1'b1;
                            divide_numerator   <= to_lane(fold_value, lane_gain);
                            divide_denominator <= {lane_gain, 1'b0};
                            state              <= LANE_CODE_DIVIDE;
                        end
                    end

                    // A code beyond the lane line fails the lane, unclipped.
                    LANE_CODE_DIVIDE: if (divide_done) begin
                        if (!run_found[lane]
                            || (residual < 0 && lane_step > 8'(TRACK_MID))
                            || (residual >= 0 && lane_step > 8'(TRACK_TOP - TRACK_MID))) begin
                            lane_failed[lane]       <= 1'b1;
                            lane_codes[6*lane +: 6] <= TRACK_MID;
                        end else begin
                            lane_codes[6*lane +: 6] <= residual < 0 ? TRACK_MID - 6'(lane_step)
                                                                    : TRACK_MID + 6'(lane_step);
                        end
                        divide_start       <= 1'b1;
                        divide_numerator   <= {run_length[lane], 12'd0};
                        divide_denominator <= codes_per_ui;
                        state              <= LANE_WIDTH_DIVIDE;
                    end

                    // eye width in UI times 256 is 4096 codes / codes_per_ui
                    LANE_WIDTH_DIVIDE: if (divide_done) begin
                        eye_widths[12*lane +: 12] <= !run_found[lane] ? 12'd0
                                                   : |quotient[19:12] ? 12'hFFF
                                                   : quotient[11:0];
                        // A failed scan stops the loop, so it is left on the code
                        // nearest the one the lane codes were set against.
                        if (32'(lane) == LANES - 1) begin
                            done             <= 1'b1;
                            fail             <= |lane_failed;
                            common_load      <= |lane_failed;
                            common_load_code <= 7'((actual_position + q4_t'(8)) >>> 4);
                            locked           <= !(|lane_failed);
                            state            <= IDLE;
                        end else begin
                            lane  <= lane + 1'b1;
                            state <= LANE_RESIDUAL;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
