// Successive-approximation code search
`timescale 1ns/1ps

module sar_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        fine_only,
    input  logic        keep_coarse,
    input  logic [3:0]  start_coarse,
    input  logic [3:0]  running_coarse,
    input  logic [7:0]  start_fine,
    input  logic        abort,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic        fail_fast,
    output logic        load_enable,
    output logic [3:0]  coarse,
    output logic [7:0]  fine,
    output logic        k_valid,
    output logic [7:0]  k_estimate,
    output logic        count_request,
    input  logic        count_done,
    input  logic [10:0] count
);

    localparam int COARSE_MAX    = 14;
    localparam int SEARCH_FINE   = 16;
    localparam int COARSE_CYCLES = 4;
    localparam int FINE_CYCLES   = 8;
    localparam int LAST_FINE_BIT = 5;
    localparam int LOAD_HOLD     = 3;
    localparam int SETTLE_CYCLES = 2;
    localparam int FIRST_SETTLE  = 6;
    localparam int FINISH_CYCLES = 3;
    localparam int ANSWER_LIMIT  = 32;
    localparam int MAX_REPEATS   = 2;
    localparam int END_ZONE      = 16;
    localparam int COARSE_MARGIN = 2;
    localparam int K_MIN         = 16;
    localparam int K_MAX         = 240;
    localparam int FINE_FLOOR    = 8;

    // End at the interpolated crossing, rounded toward fast. Each count of the
    // pair is exact only to one ring period, so the first own edge lands within
    // T/8 either way. A margin on the fast side moved the first injection past
    // T/8 at half the points of the model sweep without helping the window.
    localparam int MARGIN_HALF_COUNTS = 0;

    typedef enum logic [2:0] {
        IDLE,
        UNLOAD,
        SETTLE,
        FIRST_COUNT,
        SECOND_COUNT,
        DECIDE,
        FINISH,
        CROSS
    } phase_t;

    typedef enum logic [1:0] {
        STAGE_COARSE,
        STAGE_END_LOW,
        STAGE_END_HIGH,
        STAGE_FINE
    } stage_t;

    phase_t      phase;
    stage_t      stage;
    logic [5:0]  timer;
    logic [2:0]  bit_index;
    logic        first_step;
    logic [1:0]  repeats;
    logic        repeated_up;
    logic        repeated_down;
    logic        first_pass;
    logic        coarse_fixed;
    logic        finishing;
    logic        stepping;
    logic [2:0]  unloaded;

    logic [3:0]  coarse_result;
    logic [7:0]  fine_result;
    logic [3:0]  trial_coarse;
    logic [7:0]  trial_fine;
    logic [10:0] first_count;
    logic        first_valid;
    logic [10:0] measured;
    logic [10:0] scaled;
    logic        long_window;
    int          window_cycles;
    logic        fast;
    logic [3:0]  coarse_kept;
    logic [7:0]  fine_kept;
    int          count_cycles;
    int          target_count;

    // Counts at the two ends of the fine segment still open, over FINE_CYCLES
    logic [8:0]  fast_fine;
    logic [10:0] fast_count;
    logic        fast_valid;
    logic [8:0]  slow_fine;
    logic [10:0] slow_count;
    logic        slow_valid;
    logic [8:0]  fast_fine_now;
    logic [10:0] fast_count_now;
    logic        fast_valid_now;
    logic [8:0]  slow_fine_now;
    logic [10:0] slow_count_now;
    logic        slow_valid_now;
    logic [7:0]  end_fine;

    // Serial interpolation of the crossing, one add a cycle
    logic               cross_wanted;
    logic               cross_ready;
    logic [3:0]         cross_count;
    logic [7:0]         cross_code;
    logic [8:0]         cross_low;
    logic signed [19:0] cross_excess;
    logic signed [19:0] cross_slope;
    logic signed [19:0] cross_product;
    logic signed [19:0] cross_trial;
    logic signed [5:0]  cross_step;
    logic signed [5:0]  cross_step_trial;
    logic signed [9:0]  cross_width;
    logic [4:0]         cross_step_size;
    logic [8:0]         cross_width_size;
    logic [13:0]        cross_size;
    logic               cross_minus;
    logic [2:0]         cross_bit;
    logic [3:0]  previous_coarse;
    logic [7:0]  previous_fine;

    // Counts kept for the first estimate of K
    logic [10:0] base_count;
    logic [7:0]  base_fine;
    logic [10:0] next_count;
    logic        next_valid;
    logic [10:0] kept_count;
    logic        kept_valid;
    logic [10:0] rejected_count;
    logic        rejected_valid;

    // Serial arithmetic for K
    typedef enum logic [1:0] {
        K_IDLE,
        K_MULTIPLY,
        K_DIVIDE,
        K_FINISH
    } k_phase_t;

    logic        k_start;
    logic [10:0] k_base_count;
    logic [10:0] k_next_count;
    logic [10:0] k_fine_count;
    logic [7:0]  k_span;
    k_phase_t    k_phase;
    logic [4:0]  k_step;
    logic [28:0] multiplicand_top;
    logic [21:0] multiplicand_bottom;
    logic [10:0] multiplier_top;
    logic [10:0] multiplier_bottom;
    logic [28:0] dividend;
    logic [21:0] divisor;
    logic [22:0] remainder;
    logic [28:0] quotient;
    logic [22:0] remainder_shifted;
    int          k_value;

    assign busy = phase != IDLE;

    // Bring every count to the scale of a fine count. A coarse trial is fast
    // only with one count of margin, so that a near decision leaves the
    // crossing inside the fine range of the code chosen.
    assign count_cycles  = (stage == STAGE_COARSE) ? COARSE_CYCLES : FINE_CYCLES;
    assign window_cycles = long_window ? 2 * count_cycles : count_cycles;
    assign target_count  = 8 * FINE_CYCLES;
    assign scaled        = (window_cycles == FINE_CYCLES) ? measured
                         : (window_cycles < FINE_CYCLES) ? {measured[9:0], 1'b0}
                         : {1'b0, measured[10:1]};
    assign fast          = int'(scaled) >= target_count + ((stage == STAGE_COARSE) ? COARSE_MARGIN : 0);
    assign coarse_kept   = fast ? trial_coarse : coarse_result;
    assign fine_kept     = fast ? trial_fine : fine_result;

    // Pick the next trial of a stage
    function automatic logic [3:0] coarse_trial(input logic [3:0] result, input logic [2:0] index);
        return result | (4'd1 << index);
    endfunction

    function automatic logic [7:0] fine_trial(input logic [7:0] result, input logic [2:0] index);
        return result | (8'd1 << index);
    endfunction

    // Take this decision into the segment ends
    always_comb begin
        fast_fine_now  = fast_fine;
        fast_count_now = fast_count;
        fast_valid_now = fast_valid;
        slow_fine_now  = slow_fine;
        slow_count_now = slow_count;
        slow_valid_now = slow_valid;
        if (fast) begin
            fast_fine_now  = {1'b0, trial_fine};
            fast_count_now = scaled;
            fast_valid_now = 1'b1;
        end else begin
            slow_fine_now  = {1'b0, trial_fine};
            slow_count_now = scaled;
            slow_valid_now = 1'b1;
        end
        cross_wanted = stage == STAGE_FINE && int'(bit_index) <= LAST_FINE_BIT
                    && fast_valid_now && slow_valid_now;
        end_fine     = cross_wanted ? cross_code : fine_kept;
    end

    // Interpolate the crossing in sixteenths of the segment from the counts at
    // its ends: the largest step k in -15..15 with 2 k slope <= 16 excess is
    // found bit by bit, then multiplied by the segment width.
    // A count error can move it below the segment, by one segment at most.
    assign cross_trial      = cross_product + (cross_slope <<< cross_bit);
    assign cross_step_trial = cross_step + (6'sd1 <<< cross_bit);
    assign cross_step_size  = 5'(cross_step < 0 ? -cross_step : cross_step);
    assign cross_width_size = 9'(cross_width < 0 ? -cross_width : cross_width);

    // Step through the search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            stage          <= STAGE_COARSE;
            timer          <= '0;
            bit_index      <= '0;
            first_step     <= 1'b0;
            repeats        <= '0;
            repeated_up    <= 1'b0;
            repeated_down  <= 1'b0;
            first_pass     <= 1'b0;
            coarse_fixed   <= 1'b0;
            finishing      <= 1'b0;
            stepping       <= 1'b0;
            unloaded       <= '0;
            previous_coarse <= '0;
            previous_fine  <= '0;
            coarse_result  <= '0;
            fine_result    <= '0;
            trial_coarse   <= 4'd8;
            trial_fine     <= 8'(SEARCH_FINE);
            coarse         <= 4'd8;
            fine           <= 8'd128;
            load_enable    <= 1'b0;
            first_count    <= '0;
            first_valid    <= 1'b0;
            measured       <= '0;
            long_window    <= 1'b0;
            fast_fine      <= '0;
            fast_count     <= '0;
            fast_valid     <= 1'b0;
            slow_fine      <= 9'd256;
            slow_count     <= '0;
            slow_valid     <= 1'b0;
            base_count     <= '0;
            base_fine      <= '0;
            next_count     <= '0;
            next_valid     <= 1'b0;
            kept_count     <= '0;
            kept_valid     <= 1'b0;
            rejected_count <= '0;
            rejected_valid <= 1'b0;
            cross_ready    <= 1'b0;
            cross_count    <= '0;
            cross_code     <= '0;
            cross_low      <= '0;
            cross_excess   <= '0;
            cross_slope    <= '0;
            cross_product  <= '0;
            cross_step     <= '0;
            cross_width    <= '0;
            cross_size     <= '0;
            cross_minus    <= 1'b0;
            cross_bit      <= '0;
            count_request  <= 1'b0;
            k_start        <= 1'b0;
            k_base_count   <= '0;
            k_next_count   <= '0;
            k_fine_count   <= '0;
            k_span         <= '0;
            done           <= 1'b0;
            fail           <= 1'b0;
            fail_fast      <= 1'b0;
        end else begin
            count_request <= 1'b0;
            k_start       <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
            timer         <= timer + 6'd1;

            // Count the cycles since req fell, up to LOAD_HOLD
            if (load_enable)
                unloaded <= '0;
            else if (int'(unloaded) < LOAD_HOLD)
                unloaded <= unloaded + 3'd1;

            if (abort) begin
                phase       <= IDLE;
                load_enable <= 1'b0;
            end else case (phase)
                IDLE: begin
                    if (start) begin
                        phase          <= UNLOAD;
                        stage          <= STAGE_COARSE;
                        bit_index      <= 3'd3;
                        first_step     <= 1'b1;
                        repeats        <= '0;
                        repeated_up    <= 1'b0;
                        repeated_down  <= 1'b0;
                        first_pass     <= 1'b1;
                        coarse_fixed   <= fine_only && keep_coarse;
                        coarse_result  <= '0;
                        fine_result    <= '0;
                        trial_coarse   <= 4'd8;
                        trial_fine     <= 8'(SEARCH_FINE);
                        next_valid     <= 1'b0;
                        kept_valid     <= 1'b0;
                        rejected_valid <= 1'b0;
                        fast_valid     <= 1'b0;
                        slow_valid     <= 1'b0;
                        finishing      <= 1'b0;
                        stepping       <= 1'b0;
                        fail_fast      <= 1'b0;
                        timer          <= '0;

                        // Search only the fine code at a given coarse code. The code
                        // in use stays on the outputs until req has been low.
                        if (fine_only) begin
                            coarse       <= running_coarse;
                            fine         <= start_fine;
                            stage        <= STAGE_FINE;
                            bit_index    <= 3'd7;
                            first_pass   <= 1'b0;
                            trial_coarse <= start_coarse;
                            trial_fine   <= 8'd128;
                            fast_fine    <= '0;
                            slow_fine    <= 9'd256;
                        end
                    end
                end

                // Stop loads, change the code once st_retime has seen req low. A
                // step to a slower coarse code with a higher fine code goes through
                // fine 0 first, because the period can grow so much at once that a
                // pulse falls under 40% of the period.
                UNLOAD: begin
                    load_enable <= 1'b0;
                    if (!load_enable && int'(unloaded) >= LOAD_HOLD) begin
                        coarse <= trial_coarse;
                        fine   <= trial_fine;
                        timer  <= '0;
                        if (trial_coarse > coarse && trial_fine > fine) begin
                            fine     <= '0;
                            stepping <= 1'b1;
                            phase    <= SETTLE;
                        end else if (finishing)
                            phase <= FINISH;
                        else
                            phase <= SETTLE;
                    end
                end

                // Let st_retime load the end code before the restart, and hand
                // it over once K is worked out
                FINISH: begin
                    load_enable <= 1'b1;
                    if (int'(timer) >= FINISH_CYCLES && !k_start && k_phase == K_IDLE) begin
                        phase     <= IDLE;
                        done      <= 1'b1;
                        finishing <= 1'b0;
                    end
                end

                // Load the code and let it run before the first snapshot
                SETTLE: begin
                    load_enable <= 1'b1;
                    if (stepping && int'(timer) >= SETTLE_CYCLES) begin
                        stepping <= 1'b0;
                        phase    <= UNLOAD;
                    end else if (!stepping && int'(timer) >= (first_step ? FIRST_SETTLE : SETTLE_CYCLES)) begin
                        count_request <= 1'b1;
                        first_step    <= 1'b0;
                        first_valid   <= 1'b0;
                        long_window   <= 1'b0;
                        phase         <= FIRST_COUNT;
                        timer         <= '0;
                    end
                end

                // Take the second snapshot exactly window_cycles after the first.
                // The counter holds one request at a time, and on a slow code the
                // first answer can take longer than a short window, which is then
                // doubled once.
                FIRST_COUNT: begin
                    if (count_done) begin
                        first_count <= count;
                        first_valid <= 1'b1;
                    end
                    if (int'(timer) == window_cycles - 1) begin
                        // Stop loads while the last snapshot is answered, which
                        // leaves the running code alone
                        if (count_done || first_valid) begin
                            count_request <= 1'b1;
                            load_enable   <= 1'b0;
                            phase         <= SECOND_COUNT;
                            timer         <= '0;
                        end else if (!long_window) begin
                            long_window <= 1'b1;
                        end else begin
                            measured <= '0;
                            phase    <= DECIDE;
                            timer    <= '0;
                        end
                    end
                end

                SECOND_COUNT: begin
                    if (count_done) begin
                        measured <= count - first_count;
                        phase    <= DECIDE;
                    end else if (int'(timer) >= ANSWER_LIMIT) begin
                        measured <= '0;
                        phase    <= DECIDE;
                    end
                end

                // Work out the crossing before the last fine decision
                CROSS: begin
                    cross_count <= cross_count + 4'd1;
                    if (cross_count < 4'd5) begin
                        if (cross_slope > 0 && cross_trial <= (cross_excess <<< 3)) begin
                            cross_product <= cross_trial;
                            cross_step    <= cross_step_trial;
                        end
                        cross_bit <= cross_bit - 3'd1;
                    end else if (cross_count == 4'd5) begin
                        cross_size  <= 14'(cross_step_size * cross_width_size);
                        cross_minus <= (cross_step < 0) != (cross_width < 0);
                    end else begin
                        if (!cross_minus)
                            cross_code <= 8'(cross_low + 9'(cross_size >> 4));
                        else if (cross_size >> 4 > 14'(cross_low))
                            cross_code <= '0;
                        else
                            cross_code <= 8'(cross_low - 9'(cross_size >> 4));
                        cross_ready <= 1'b1;
                        phase       <= DECIDE;
                    end
                end

                // Judge the trial and choose the next one
                DECIDE: if (cross_wanted && !cross_ready) begin
                    phase         <= CROSS;
                    cross_count   <= '0;
                    cross_bit     <= 3'd4;
                    cross_low     <= fast_fine_now;
                    cross_excess  <= 20'(2 * (int'(fast_count_now) - 8 * FINE_CYCLES) - MARGIN_HALF_COUNTS);
                    cross_slope   <= 20'(int'(fast_count_now) - int'(slow_count_now));
                    cross_product <= -(20'(int'(fast_count_now) - int'(slow_count_now)) <<< 4);
                    cross_step    <= -6'sd16;
                    cross_width   <= 10'(int'(slow_fine_now) - int'(fast_fine_now));
                end else begin
                    phase       <= UNLOAD;
                    timer       <= '0;
                    cross_ready <= 1'b0;
                    case (stage)
                        STAGE_COARSE: begin
                            coarse_result <= coarse_kept;
                            if (fast) begin
                                kept_count <= scaled;
                                kept_valid <= 1'b1;
                            end else begin
                                rejected_count <= scaled;
                                rejected_valid <= 1'b1;
                            end

                            // Skip the trial past the last code with a neighbour above
                            if (bit_index != 0 && int'(coarse_trial(coarse_kept, bit_index - 3'd1)) <= COARSE_MAX) begin
                                bit_index    <= bit_index - 3'd1;
                                trial_coarse <= coarse_trial(coarse_kept, bit_index - 3'd1);
                            end else begin
                                // Code c + 1 is always the last trial refused
                                next_count   <= fast ? rejected_count : scaled;
                                next_valid   <= fast ? rejected_valid : 1'b1;
                                base_count   <= fast ? scaled : kept_count;
                                base_fine    <= 8'(SEARCH_FINE);
                                trial_coarse <= coarse_kept;
                                bit_index    <= 3'd7;

                                // The fast end of the fine range starts at the coarse count
                                fast_fine  <= 9'(SEARCH_FINE);
                                fast_count <= fast ? scaled : kept_count;
                                fast_valid <= fast || kept_valid;
                                slow_fine  <= 9'd256;
                                slow_valid <= 1'b0;

                                // Count the end codes once more with fine at the far end
                                if (coarse_kept == 0 && !(fast || kept_valid)) begin
                                    stage      <= STAGE_END_LOW;
                                    trial_fine <= 8'(FINE_FLOOR);
                                end else if (int'(coarse_kept) == COARSE_MAX) begin
                                    stage      <= STAGE_END_HIGH;
                                    trial_fine <= 8'd255;
                                    next_valid <= 1'b0;
                                end else begin
                                    stage      <= STAGE_FINE;
                                    trial_fine <= 8'd128;
                                end
                            end
                        end

                        STAGE_END_LOW: begin
                            if (fast) begin
                                stage      <= STAGE_FINE;
                                trial_fine <= 8'd128;
                                base_count <= scaled;
                                base_fine  <= 8'(FINE_FLOOR);
                                fast_fine  <= 9'(FINE_FLOOR);
                                fast_count <= scaled;
                                fast_valid <= 1'b1;
                            end else begin
                                phase <= IDLE;
                                fail  <= 1'b1;
                            end
                        end

                        STAGE_END_HIGH: begin
                            if (!fast || int'(scaled) == target_count) begin
                                stage      <= STAGE_FINE;
                                trial_fine <= 8'd128;
                                slow_fine  <= 9'd256;
                                slow_count <= scaled;
                                slow_valid <= 1'b1;
                            end else begin
                                phase     <= IDLE;
                                fail      <= 1'b1;
                                fail_fast <= 1'b1;
                            end
                        end

                        STAGE_FINE: begin
                            fine_result <= fine_kept;
                            fast_fine   <= fast_fine_now;
                            fast_count  <= fast_count_now;
                            fast_valid  <= fast_valid_now;
                            slow_fine   <= slow_fine_now;
                            slow_count  <= slow_count_now;
                            slow_valid  <= slow_valid_now;
                            if (first_pass && bit_index == 7) begin
                                k_start      <= next_valid && base_count > scaled && base_count > next_count;
                                k_base_count <= base_count;
                                k_next_count <= next_count;
                                k_fine_count <= scaled;
                                k_span       <= 8'(128 - int'(base_fine));
                            end

                            if (int'(bit_index) > LAST_FINE_BIT) begin
                                bit_index  <= bit_index - 3'd1;
                                trial_fine <= fine_trial(fine_kept, bit_index - 3'd1);
                            end else if ((!fast_valid_now || int'(end_fine) < END_ZONE) && trial_coarse != 0
                                         && int'(repeats) < MAX_REPEATS && !repeated_up && !coarse_fixed) begin
                                // Repeat the fine decisions one code faster
                                previous_coarse <= trial_coarse;
                                previous_fine <= end_fine;
                                repeats       <= repeats + 2'd1;
                                repeated_down <= 1'b1;
                                first_pass    <= 1'b0;
                                bit_index     <= 3'd7;
                                fine_result   <= '0;
                                trial_coarse  <= trial_coarse - 4'd1;
                                trial_fine    <= 8'd128;
                                fast_fine     <= '0;
                                fast_valid    <= 1'b0;
                                slow_fine     <= 9'd256;
                                slow_valid    <= 1'b0;
                            end else if ((!slow_valid_now || int'(end_fine) > 255 - END_ZONE)
                                         && int'(trial_coarse) < COARSE_MAX
                                         && int'(repeats) < MAX_REPEATS && !repeated_down && !coarse_fixed) begin
                                // Repeat the fine decisions one code slower
                                previous_coarse <= trial_coarse;
                                previous_fine <= end_fine;
                                repeats      <= repeats + 2'd1;
                                repeated_up  <= 1'b1;
                                first_pass   <= 1'b0;
                                bit_index    <= 3'd7;
                                fine_result  <= '0;
                                trial_coarse <= trial_coarse + 4'd1;
                                trial_fine   <= 8'd128;
                                fast_fine    <= '0;
                                fast_valid   <= 1'b0;
                                slow_fine    <= 9'd256;
                                slow_valid   <= 1'b0;
                            end else if ((repeated_up && !fast_valid_now) || (repeated_down && !slow_valid_now)) begin
                                // The crossing lies past the fine range of the repeat,
                                // so end at the code before it
                                finishing    <= 1'b1;
                                trial_coarse <= previous_coarse;
                                trial_fine   <= previous_fine;
                            end else begin
                                // End on the fast side of the crossing
                                finishing  <= 1'b1;
                                trial_fine <= end_fine;
                            end
                        end

                        default: phase <= IDLE;
                    endcase
                end

                default: phase <= IDLE;
            endcase
        end
    end

// Estimate K in period terms, because a count is the reciprocal of the
    // period: K = span * (n_base - n_next) * n_fine / ((n_base - n_fine) * n_next)
    assign remainder_shifted = {remainder[21:0], dividend[28]};
    assign k_value           = (quotient > 29'd1023) ? 1024 : int'(quotient) - (int'(k_span) - 112);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            k_phase             <= K_IDLE;
            k_step              <= '0;
            multiplicand_top    <= '0;
            multiplicand_bottom <= '0;
            multiplier_top      <= '0;
            multiplier_bottom   <= '0;
            dividend            <= '0;
            divisor             <= '0;
            remainder           <= '0;
            quotient            <= '0;
            k_valid             <= 1'b0;
            k_estimate          <= 8'd190;
        end else if (start) begin
            k_phase <= K_IDLE;
            k_valid <= 1'b0;
        end else case (k_phase)
            K_IDLE:
                if (k_start) begin
                    k_phase             <= K_MULTIPLY;
                    k_step              <= 5'd11;
                    multiplicand_top    <= 29'(int'(k_span) * int'(k_base_count - k_next_count));
                    multiplicand_bottom <= 22'(k_base_count - k_fine_count);
                    multiplier_top      <= k_fine_count;
                    multiplier_bottom   <= k_next_count;
                    dividend            <= '0;
                    divisor             <= '0;
                end

            // Multiply by shift and add
            K_MULTIPLY: begin
                if (multiplier_top[0])
                    dividend <= dividend + multiplicand_top;
                if (multiplier_bottom[0])
                    divisor <= divisor + multiplicand_bottom;
                multiplicand_top    <= multiplicand_top << 1;
                multiplicand_bottom <= multiplicand_bottom << 1;
                multiplier_top      <= multiplier_top >> 1;
                multiplier_bottom   <= multiplier_bottom >> 1;
                k_step              <= k_step - 5'd1;
                if (k_step == 5'd1) begin
                    k_phase   <= K_DIVIDE;
                    k_step    <= 5'd29;
                    remainder <= '0;
                    quotient  <= '0;
                end
            end

            // Divide by restoring subtraction
            K_DIVIDE: begin
                dividend <= dividend << 1;
                if (remainder_shifted >= {1'b0, divisor}) begin
                    remainder <= remainder_shifted - {1'b0, divisor};
                    quotient  <= {quotient[27:0], 1'b1};
                end else begin
                    remainder <= remainder_shifted;
                    quotient  <= {quotient[27:0], 1'b0};
                end
                k_step <= k_step - 5'd1;
                if (k_step == 5'd1)
                    k_phase <= K_FINISH;
            end

            // Keep an estimate in the register range, less the offset of a search at fine 0
            K_FINISH: begin
                k_phase <= K_IDLE;
                if (k_value >= K_MIN && k_value <= K_MAX) begin
                    k_valid    <= 1'b1;
                    k_estimate <= 8'(k_value);
                end
            end

            default: k_phase <= K_IDLE;
        endcase
    end

endmodule
