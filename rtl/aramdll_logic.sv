// aramdll logic top
`timescale 1ns/1ps

module aramdll_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        stby,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        early,
    input  logic        injected,
    input  logic        ring_clk,
    input  logic        div_clk,
    input  logic [3:0]  q,
    output logic [7:0]  reg_rdata,
    output logic        core_rst_n,
    output logic        run_req,
    output logic        inj_en,
    output logic        req,
    output logic [15:0] s,
    output logic [15:0] t,
    output logic [29:0] f,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic [3:0]  coarse,
    output logic [7:0]  fine
);

    typedef enum logic [2:0] {
        OPEN     = 3'd0,
        SAR      = 3'd1,
        INJECT   = 3'd2,
        LEARN    = 3'd3,
        TRACK    = 3'd4,
        STANDBY  = 3'd5,
        REF_LOST = 3'd6
    } state_t;

    typedef enum logic [3:0] {
        LEARN_HOME,
        LEARN_TRY_UP,
        LEARN_UP,
        LEARN_BACK_UP,
        LEARN_TRY_DOWN,
        LEARN_DOWN,
        LEARN_BACK_DOWN,
        LEARN_TRY_END,
        LEARN_END,
        LEARN_BACK_END,
        LEARN_FINISH
    } learn_t;

    localparam int COARSE_MAX     = 14;
    localparam int FINE_FLOOR     = 8;
    localparam int K_MIN          = 16;
    localparam int K_MAX          = 240;
    localparam int STOP_CYCLES    = 2;
    localparam int RETURN_CYCLES  = 8;
    localparam int RELOAD_CYCLES  = 3;
    localparam int LEARN_LIMIT    = 63;
    localparam int TRIAL_MARGIN   = 8;
    localparam int RETRIES        = 3;

    // Trial whose result is taken in the cycle after it ends
    localparam logic [1:0] FINISH_NONE = 2'd0;
    localparam logic [1:0] FINISH_UP   = 2'd1;
    localparam logic [1:0] FINISH_DOWN = 2'd2;
    localparam logic [1:0] FINISH_END  = 2'd3;

    // A mixed trial runs two codes in turn, one either side of the home period.
    // Keep each within 64 home LSBs of it, because a wider pair makes the low
    // phase before a load shorter than 40% of its cycle.
    localparam int MIRROR_MAX     = 64;
    localparam int SLOPE_MIN      = 16;
    localparam int GUESS_SLACK    = 16;

    // Causes of cal_fail, read from CAUSE
    localparam logic [1:0] CAUSE_NONE   = 2'd0;
    localparam logic [1:0] CAUSE_SLOW   = 2'd1;
    localparam logic [1:0] CAUSE_FAST   = 2'd2;
    localparam logic [1:0] CAUSE_WINDOW = 2'd3;

    // Synchronised inputs
    logic        rst_ref_n;
    logic        stby_s;
    logic [7:0]  fine_pick;
    logic        missing_s;
    logic        timeout_s;
    logic        lost_s;
    logic        injected_mid;

    // Registers
    logic        ctrl_run;
    logic        ctrl_manual;
    logic        ctrl_hold;
    logic [1:0]  frac_bits;
    logic        clear_lol;
    logic [3:0]  manual_coarse;
    logic [7:0]  manual_fine;
    logic [7:0]  manual_k;
    logic [3:0]  lock_window;
    logic [3:0]  lock_changes;

    // Sequencer
    state_t      state;
    state_t      state_next;
    learn_t      learn;
    logic [4:0]  timer;
    logic [1:0]  start_wait;
    logic        preloading;
    logic [1:0]  skip_first;
    logic        learn_after;
    logic        stale_restart;
    logic        trial_failed;
    logic        handover_failed;
    logic        watching;
    logic        fallback;
    logic        learn_resume;
    logic        learn_search;
    logic        learn_search_now;
    logic [3:0]  coarse_home;
    logic        try_up;
    logic        try_down;
    int          relearn_k;
    logic [1:0]  skip;
    logic [5:0]  learn_count;
    logic [3:0]  coarse_q;
    logic [7:0]  k_up_use;
    logic [7:0]  k_down_use;
    logic [7:0]  k_up_back;
    logic [7:0]  k_down_back;
    logic [7:0]  k_kept_up;
    logic [7:0]  k_kept_down;
    logic [3:0]  k_kept_step;
    logic        k_kept_valid;
    logic        k_kept_above;
    logic        k_kept_below;
    logic [7:0]  fine_home;
    logic [7:0]  fine_home_v;
    logic [10:0] home_x8;
    logic [10:0] home_x8_v;
    logic [8:0]  home_twice;
    logic [8:0]  home_twice_v;
    logic        averaging;
    logic [2:0]  average_count;
    logic [10:0] average_sum;
    logic [10:0] average_total;
    logic        averaged;
    int          pair_x8;
    logic signed [12:0] pair_x8_q;
    logic [7:0]  k_up;
    logic [7:0]  k_down;
    logic        k_up_valid;
    logic        k_down_valid;
    logic        near_up;
    logic        near_up_v;
    logic        home_fresh;
    logic        home_up_next;
    logic        home_near_up;
    logic        mix_on;
    logic        mix_phase;
    logic        mix_ramping;
    logic        mix_rising;
    logic        mix_end_trial;
    logic [2:0]  mix_count;
    logic [7:0]  mix_proxy;
    logic [3:0]  mix_coarse;
    logic [7:0]  mix_fine;
    logic [7:0]  ramp_home_q;
    logic [7:0]  ramp_mirror_q;
    logic [7:0]  mix_mirror_q;
    logic [7:0]  near_ramp_home;
    logic [7:0]  near_ramp_mirror;
    logic [3:0]  mix_out_coarse;
    logic [7:0]  mix_out_fine;
    logic [7:0]  pair_fine;
    logic [7:0]  k_up_end;
    logic [7:0]  k_down_end;
    logic        k_up_end_valid;
    logic        k_down_end_valid;
    int          near_pair;
    int          pair_up;
    int          pair_down;
    int          end_start;
    logic        try_end;
    int          end_guess;
    int          end_low;
    int          end_high;
    logic        strayed;
    logic        trial_over;
    logic        end_plain;
    logic signed [12:0] near_k;
    logic signed [12:0] near_place;
    logic signed [12:0] second_pair;
    logic signed [12:0] second_k;
    logic        back_pending;
    logic        extend_job;
    logic        try_plain_end;
    logic        try_end_q;
    logic        try_plain_end_q;
    logic [7:0]  end_start_q;
    logic [7:0]  plain_start_q;
    logic [7:0]  end_proxy_q;
    int          plain_start;
    logic        extend_pending;
    logic        job_sel;
    logic signed [13:0] near_y;
    logic signed [13:0] second_y;
    logic signed [13:0] pair_delta;
    logic signed [13:0] k_delta;
    logic signed [13:0] y_delta;
    logic signed [13:0] job_first;
    logic signed [13:0] job_second;
    logic signed [13:0] job_third;
    logic signed [13:0] job_factor;
    logic signed [13:0] job_times;
    logic signed [13:0] job_divisor;
    logic        job_minus;
    logic [1:0]  finish;
    logic        finish_ok;
    logic        finish_plain;
    logic [10:0] trial_total;
    int          finish_k_x8;
    int          finish_k;
    int          finish_end_x8;
    int          finish_end_k;
    int          finish_plain_k;
    logic        job_ready;
    logic        extend_prep;
    logic        job_minus_q;
    logic        job_ready_q;
    logic [10:0] job_factor_q;
    logic [10:0] job_times_q;
    logic [10:0] job_divisor_q;
    logic signed [13:0] extend_quotient;
    logic signed [13:0] extended_k;
    logic        extend_fits;
    logic        extend_busy;
    logic [5:0]  extend_step;
    logic [21:0] extend_num;
    logic [10:0] extend_den;
    logic [11:0] extend_rem;
    logic [21:0] extend_quot;
    logic        extend_minus;
    logic [11:0] extend_shift;
    logic [1:0]  relearn;
    logic [7:0]  fine_from;
    logic        calibrated;
    logic        recalibrate;
    logic        parked;
    logic        restarting;
    logic        learn_failed;
    logic        searched;
    logic [2:0]  retry;
    logic        retrying;
    logic        retry_now;
    logic        neighbour_now;
    logic        window_failed;
    logic [3:0]  search_coarse;
    logic [7:0]  search_fine;
    logic [3:0]  neighbour_coarse;
    logic [7:0]  retry_fine;
    logic        reloading;
    logic [1:0]  cause;
    logic        lol_q;
    logic        cal_fail_q;
    logic        core_rst_n_q;
    logic        inj_en_q;
    logic        arm_q;
    logic        run_level;

    // Integrator and lock
    logic        decision_edge;
    logic        decide;
    logic        load;
    logic [7:0]  load_fine;
    logic        load_walk;
    logic [7:0]  fine_running;
    logic [7:0]  fine_next;
    logic        sign_change;
    logic        settled;
    logic        carry_up;
    logic        carry_down;
    logic        pinned;
    logic        lock_q;
    logic        lock_lost;

    // Search and count
    logic        sar_start;
    logic        sar_busy;
    logic        sar_done;
    logic        sar_fail;
    logic        sar_fail_fast;
    logic        sar_load_enable;
    logic [3:0]  sar_coarse;
    logic [7:0]  sar_fine;
    logic        sar_k_valid;
    logic [7:0]  sar_k;
    logic        count_request;
    logic        count_done;
    logic [10:0] count;

    // Watchdog
    logic        wd_lost;
    logic        wd_missing;
    logic        wd_timeout;

    // Synchronise reset, standby and the watchdog's causes
    synchronizer reset_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (1'b1),
        .q     (rst_ref_n)
    );

    synchronizer #(.HALF_CYCLE(1'b1)) stby_sync (
        .clk   (ref_clk),
        .rst_n (rst_ref_n),
        .d     (stby),
        .q     (stby_s)
    );

    synchronizer #(.WIDTH(2), .HALF_CYCLE(1'b1)) lost_sync (
        .clk   (ref_clk),
        .rst_n (rst_ref_n),
        .d     ({wd_missing, wd_timeout}),
        .q     ({missing_s, timeout_s})
    );

    assign lost_s = missing_s || timeout_s;

    // Count div_clk edges in Gray code and read the count once a reference cycle.
    // In TRACK every frame is closed by a reference edge, so each cycle must see
    // exactly one edge. None means a stopped ring, two a ring that runs past
    // eight cycles in a reference cycle: both set lol at once.
    logic [1:0] div_tag;
    logic [1:0] div_seen;
    logic [1:0] div_last;
    logic [1:0] frame_watch;
    logic       frame_fault;

    always_ff @(posedge div_clk or negedge rst_ref_n)
        if (!rst_ref_n)
            div_tag <= '0;
        else
            div_tag <= {div_tag[0], ~div_tag[1]};

    synchronizer #(.WIDTH(2)) div_sync (
        .clk   (ref_clk),
        .rst_n (rst_ref_n),
        .d     (div_tag),
        .q     (div_seen)
    );

    assign frame_fault = frame_watch == 2'd3
                      && (div_seen == div_last || div_seen == {~div_last[1], ~div_last[0]});

    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            div_last    <= '0;
            frame_watch <= '0;
        end else begin
            div_last <= div_seen;
            if (state != TRACK || !decision_edge || skip != 0)
                frame_watch <= '0;
            else if (frame_watch != 2'd3)
                frame_watch <= frame_watch + 2'd1;
        end

    // Sample injected mid-frame on the falling reference edge, because the
    // flag is cleared when the next window opens, shortly before the next
    // rising edge.
    always_ff @(negedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n)
            injected_mid <= 1'b0;
        else
            injected_mid <= injected;

    registers register_block (
        .clk           (ref_clk),
        .rst_n         (rst_ref_n),
        .we            (reg_we),
        .addr          (reg_addr),
        .wdata         (reg_wdata),
        .rdata         (reg_rdata),
        .lock          (lock),
        .lol           (lol),
        .cal_fail      (cal_fail_q),
        .ref_lost      (state == REF_LOST || lost_s),
        .cause         (cause),
        .state         (state),
        .coarse        (coarse),
        .fine          (fine),
        .k             (k_up_use),
        .run           (ctrl_run),
        .manual        (ctrl_manual),
        .hold          (ctrl_hold),
        .frac_bits     (frac_bits),
        .clear_lol     (clear_lol),
        .manual_coarse (manual_coarse),
        .manual_fine   (manual_fine),
        .manual_k      (manual_k),
        .lock_window   (lock_window),
        .lock_changes  (lock_changes)
    );

    // Count a decision only in injected operation, after the skipped ones
    // and from a frame that the reference closed
    assign decision_edge = (state == LEARN || state == TRACK) && !ctrl_hold && !stby_s && !lost_s && ctrl_run;
    assign decide        = decision_edge && skip == 0 && injected_mid && !mix_ramping;

    // A trial handover of LEARN whose window times out searches the fine code at
    // the neighbour code, once, and settles there before K is taken. A second
    // timeout returns to the home code. Any other restart with stored codes that
    // times out goes back to the search.
    assign trial_failed  = state == LEARN && learn != LEARN_HOME && lost_s && timeout_s && !missing_s;
    assign learn_search_now = trial_failed && !learn_search && !mix_on && (learn == LEARN_UP || learn == LEARN_DOWN);
    assign stale_restart = (state == INJECT || state == LEARN || state == TRACK)
                        && lost_s && timeout_s && !missing_s && restarting && !trial_failed
                        && !handover_failed;

    // A first window after a search that times out never repeats the search.
    // The injection is retried with the fine code moved toward fast, then the
    // fine code is searched at the neighbouring coarse code, then cal_fail is raised.
    assign retry_now     = stale_restart && searched && int'(retry) < RETRIES;
    assign neighbour_now = stale_restart && searched && int'(retry) == RETRIES;
    assign window_failed = stale_restart && searched && int'(retry) > RETRIES;

    // The neighbour that reaches the same period lies below for a fine code in
    // the lower half and above for one in the upper half
    assign neighbour_coarse = ((search_fine < 8'd128 && search_coarse != 0) || int'(search_coarse) == COARSE_MAX)
                            ? search_coarse - 4'd1 : search_coarse + 4'd1;
    assign retry_fine    = (int'(search_fine) >= (8 << retry)) ? 8'(int'(search_fine) - (8 << retry)) : 8'd0;
    assign reloading     = learn_resume || retrying;

    // A handover whose window times out searches the fine code at the new coarse code
    assign handover_failed = state == TRACK && watching && lost_s && timeout_s && !missing_s;

    // Start a mixed trial with its ramp in, around the home code's match of
    // the neighbour code, and leave it with the ramp out from the matched point
    // The ramp's two codes and the mirror of the proxy are registered with
    // every change of the proxy or the ramp count, so that the code outputs
    // come from registers through a few multiplexers and settle well before
    // st_retime loads them.
    // The offset is count/4 of the way from the home code to the proxy,
    // truncated toward zero
    function automatic logic signed [9:0] ramp_offset(input logic [7:0] proxy, input logic [2:0] count,
                                                      input logic [7:0] home);
        logic signed [9:0]  delta;
        logic signed [11:0] scaled;
        delta  = signed'({2'b00, proxy}) - signed'({2'b00, home});
        scaled = {{2{delta[9]}}, delta};
        case (count)
            3'd2:    scaled = scaled <<< 1;
            3'd3:    scaled = scaled + (scaled <<< 1);
            3'd4:    scaled = scaled <<< 2;
            default: ;
        endcase
        if (scaled[11])
            scaled = scaled + 12'sd3;
        return scaled[11:2];
    endfunction

    function automatic logic [7:0] ramp_side(input logic signed [9:0] offset, input logic mirror,
                                             input logic [7:0] home, input logic [8:0] twice);
        return mirror ? 8'(10'(twice) - 10'(home) - offset) : 8'(10'(home) + offset);
    endfunction

    task automatic mix_ramp_at(input logic [7:0] proxy, input logic [2:0] count);
        mix_count     <= count;
        ramp_home_q   <= ramp_side(ramp_offset(proxy, count, fine_home_v), 1'b0, fine_home_v, home_twice_v);
        ramp_mirror_q <= ramp_side(ramp_offset(proxy, count, fine_home_v), 1'b1, fine_home_v, home_twice_v);
    endtask

    task automatic mix_start(input logic end_trial, input logic [7:0] proxy, input logic [7:0] mirror,
                             input logic [7:0] ramp_home, input logic [7:0] ramp_mirror);
        mix_on        <= 1'b1;
        mix_phase     <= 1'b0;
        mix_ramping   <= 1'b1;
        mix_rising    <= 1'b1;
        mix_end_trial <= end_trial;
        mix_proxy     <= proxy;
        mix_mirror_q  <= mirror;
        mix_count     <= 3'd1;
        ramp_home_q   <= ramp_home;
        ramp_mirror_q <= ramp_mirror;
    endtask

    // The near trial's proxy is near_pair whichever way it goes
    task automatic mix_start_near();
        mix_start(1'b0, 8'(near_pair), 8'(int'(home_twice_v) - near_pair), near_ramp_home, near_ramp_mirror);
    endtask

    task automatic mix_leave(input logic [7:0] proxy);
        if (mix_on) begin
            mix_ramping  <= 1'b1;
            mix_rising   <= 1'b0;
            mix_proxy    <= proxy;
            mix_mirror_q <= 8'(int'(home_twice_v) - int'(proxy));
            mix_count    <= 3'd4;

            // At the full count the ramp sits on the proxy and its mirror
            ramp_home_q   <= proxy;
            ramp_mirror_q <= 8'(int'(home_twice_v) - int'(proxy));
        end
    endtask

    // Choose the next state
    always_comb begin
        state_next = state;
        if (!ctrl_run) begin
            state_next = OPEN;
        end else case (state)
            OPEN:
                if (!stby_s && !parked && ctrl_manual && !recalibrate)
                    state_next = INJECT;
                else if (!stby_s && !parked)
                    state_next = SAR;
            SAR:
                if (stby_s)
                    state_next = STANDBY;
                else if (sar_fail)
                    state_next = OPEN;
                else if (sar_done)
                    state_next = INJECT;
            INJECT, LEARN, TRACK:
                if (handover_failed || neighbour_now || learn_search_now)
                    state_next = SAR;
                else if (retry_now)
                    state_next = REF_LOST;
                else if (stale_restart)
                    state_next = OPEN;
                else if (lost_s)
                    state_next = REF_LOST;
                else if (stby_s)
                    state_next = STANDBY;
                else if (state == INJECT && start_wait == 0 && learn_after)
                    state_next = LEARN;
                else if (state == INJECT && start_wait == 0)
                    state_next = TRACK;
                else if (state == LEARN && learn == LEARN_FINISH)
                    state_next = TRACK;
            STANDBY:
                if (!stby_s && calibrated)
                    state_next = INJECT;
                else if (!stby_s)
                    state_next = OPEN;
            REF_LOST:
                if (stby_s)
                    state_next = STANDBY;
                else if (int'(timer) >= RETURN_CYCLES)
                    state_next = INJECT;
            default:
                state_next = OPEN;
        endcase
    end

    assign sar_start = state != SAR && state_next == SAR;

    // Run the sequencer
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            state        <= OPEN;
            learn        <= LEARN_HOME;
            timer        <= '0;
            start_wait   <= '0;
            preloading   <= 1'b0;
            skip_first   <= 2'd2;
            learn_after  <= 1'b0;
            skip         <= '0;
            learn_count  <= '0;
            coarse_q     <= 4'd8;
            k_up_use     <= 8'd190;
            k_down_use   <= 8'd190;
            k_up_back    <= 8'd190;
            k_down_back  <= 8'd190;
            k_kept_up    <= 8'd190;
            k_kept_down  <= 8'd190;
            k_kept_step  <= '0;
            k_kept_valid <= 1'b0;
            watching     <= 1'b0;
            fallback     <= 1'b0;
            fine_home    <= '0;
            home_x8      <= '0;
            home_twice   <= '0;
            averaging    <= 1'b0;
            average_count <= '0;
            average_sum  <= '0;
            pair_x8_q    <= '0;
            home_fresh   <= 1'b0;
            finish       <= FINISH_NONE;
            finish_ok    <= 1'b0;
            finish_plain <= 1'b0;
            trial_total  <= '0;
            try_end_q    <= 1'b0;
            try_plain_end_q <= 1'b0;
            end_start_q  <= '0;
            plain_start_q <= '0;
            end_proxy_q  <= '0;
            k_up         <= '0;
            k_down       <= '0;
            k_up_valid   <= 1'b0;
            k_down_valid <= 1'b0;
            near_up      <= 1'b0;
            mix_on       <= 1'b0;
            mix_phase    <= 1'b0;
            mix_ramping  <= 1'b0;
            mix_rising   <= 1'b0;
            mix_end_trial <= 1'b0;
            mix_count    <= '0;
            mix_proxy    <= '0;
            ramp_home_q  <= '0;
            ramp_mirror_q <= '0;
            mix_mirror_q <= '0;
            mix_coarse   <= '0;
            mix_fine     <= '0;
            pair_fine    <= '0;
            k_up_end     <= '0;
            k_down_end   <= '0;
            k_up_end_valid   <= 1'b0;
            k_down_end_valid <= 1'b0;
            end_plain    <= 1'b0;
            near_k       <= '0;
            near_place   <= '0;
            second_pair  <= '0;
            second_k     <= '0;
            back_pending <= 1'b0;
            extend_job   <= 1'b0;
            extend_pending <= 1'b0;
            extend_busy  <= 1'b0;
            extend_prep  <= 1'b0;
            job_minus_q  <= 1'b0;
            job_ready_q  <= 1'b0;
            job_factor_q <= '0;
            job_times_q  <= '0;
            job_divisor_q <= '0;
            extend_step  <= '0;
            extend_num   <= '0;
            extend_den   <= '0;
            extend_rem   <= '0;
            extend_quot  <= '0;
            extend_minus <= 1'b0;
            relearn      <= '0;
            fine_from    <= '0;
            calibrated   <= 1'b0;
            recalibrate  <= 1'b0;
            parked       <= 1'b0;
            restarting   <= 1'b0;
            learn_failed <= 1'b0;
            learn_resume <= 1'b0;
            learn_search <= 1'b0;
            searched     <= 1'b0;
            retry        <= '0;
            retrying     <= 1'b0;
            search_coarse <= 4'd8;
            search_fine  <= 8'd128;
            cause        <= CAUSE_NONE;
            coarse_home  <= 4'd8;
            lol_q        <= 1'b0;
            cal_fail_q   <= 1'b0;
            core_rst_n_q <= 1'b0;
            inj_en_q     <= 1'b0;
            arm_q        <= 1'b0;
        end else begin
            state <= state_next;
            timer <= (int'(timer) < 31) ? timer + 5'd1 : timer;
            if (start_wait != 0 && !preloading)
                start_wait <= start_wait - 2'd1;
            if (state == INJECT && preloading && int'(timer) + 1 >= RELOAD_CYCLES)
                preloading <= 1'b0;
            if (decide)
                learn_count <= (int'(learn_count) < LEARN_LIMIT) ? learn_count + 6'd1 : learn_count;
            if (skip != 0 && decision_edge)
                skip <= skip - 2'd1;

            // Flag a loss of lock, and clear the flag on request
            if (lock_lost || frame_fault || (lost_s && !trial_failed && !(stale_restart && searched)
                              && (state == INJECT || state == LEARN || state == TRACK)))
                lol_q <= 1'b1;
            else if (clear_lol)
                lol_q <= 1'b0;
            if (lock_q) begin
                restarting   <= 1'b0;
                learn_failed <= 1'b0;
                searched     <= 1'b0;
                retry        <= '0;
            end
            if (!ctrl_run)
                parked <= 1'b0;

            // Take a trial's K in the cycle after it ends, from its registered
            // total, so that the arithmetic does not follow the last decision
            trial_total <= average_total;

            // Prepare the second trial's start a cycle ahead. Its inputs, the near
            // trial's K and the home code, stand still for at least a cycle before it.
            try_end_q         <= try_end;
            try_plain_end_q   <= try_plain_end;
            end_start_q       <= 8'(end_start);
            plain_start_q     <= 8'(plain_start);
            end_proxy_q       <= 8'(int'(home_twice_v) - end_start);
            finish      <= FINISH_NONE;
            case (finish)
                FINISH_UP: begin
                    k_up       <= 8'(finish_k);
                    k_up_valid <= finish_ok && finish_k >= K_MIN && finish_k <= K_MAX;
                    if (near_up) begin
                        near_k     <= 13'(finish_k_x8);
                        near_place <= pair_x8_q;
                    end
                end
                FINISH_DOWN: begin
                    k_down       <= 8'(finish_k);
                    k_down_valid <= finish_ok && finish_k >= K_MIN && finish_k <= K_MAX;
                    if (!near_up) begin
                        near_k     <= 13'(finish_k_x8);
                        near_place <= pair_x8_q;
                    end
                end
                FINISH_END:
                    if (finish_plain) begin
                        second_pair    <= 13'(home_x8);
                        second_k       <= 13'(near_up ? int'(home_x8) - int'(trial_total)
                                                      : int'(trial_total) - int'(home_x8));
                        extend_pending <= finish_ok && finish_plain_k >= K_MIN && finish_plain_k <= K_MAX;
                        back_pending   <= finish_ok && finish_plain_k >= K_MIN && finish_plain_k <= K_MAX;
                    end else begin
                        second_pair <= 13'(finish_end_x8);
                        second_k    <= 13'(near_up ? finish_end_x8 : 8 * 255 - finish_end_x8);
                        if (near_up) begin
                            k_up_end       <= 8'(finish_end_k);
                            k_up_end_valid <= finish_ok && finish_end_k >= K_MIN && finish_end_k <= K_MAX;
                        end else begin
                            k_down_end       <= 8'(finish_end_k);
                            k_down_end_valid <= finish_ok && finish_end_k >= K_MIN && finish_end_k <= K_MAX;
                        end
                        extend_pending <= finish_ok && finish_end_k >= K_MIN && finish_end_k <= K_MAX;
                        back_pending   <= 1'b0;
                    end
                default: ;
            endcase

            // Place the home code in the cycle after its average ends, from the
            // registered total. That cycle reads the new values through the _v copies.
            home_fresh <= 1'b0;
            if (home_fresh) begin
                fine_home  <= fine_home_v;
                home_x8    <= home_x8_v;
                home_twice <= home_twice_v;
                near_up    <= near_up_v;
            end

            // Enter the next state
            if (state_next != state) begin
                timer      <= '0;
                preloading <= 1'b0;
                case (state_next)
                    OPEN: begin
                        calibrated <= 1'b0;
                        searched   <= 1'b0;
                        retry      <= '0;
                        retrying   <= 1'b0;
                        learn_search <= 1'b0;
                        if (state == SAR && sar_fail) begin
                            cal_fail_q <= 1'b1;
                            cause      <= sar_fail_fast ? CAUSE_FAST : CAUSE_SLOW;
                            parked     <= 1'b1;
                        end
                        if (window_failed) begin
                            cal_fail_q <= 1'b1;
                            cause      <= CAUSE_WINDOW;
                            parked     <= 1'b1;
                        end else if (stale_restart) begin
                            recalibrate <= 1'b1;
                            if (state == LEARN)
                                learn_failed <= 1'b1;
                        end
                    end
                    SAR: begin
                        cal_fail_q  <= 1'b0;
                        cause       <= CAUSE_NONE;
                        recalibrate <= 1'b0;
                        watching    <= 1'b0;
                        if (handover_failed)
                            fallback <= 1'b1;
                        if (neighbour_now) begin
                            retry    <= retry + 3'd1;
                            coarse_q <= neighbour_coarse;
                        end else if (learn_search_now)
                            learn_search <= 1'b1;
                        else if (!handover_failed)
                            retry <= '0;
                    end
                    // A standby in a search leaves no code worth keeping
                    STANDBY:
                        if (state == SAR)
                            calibrated <= 1'b0;
                    REF_LOST:
                        if (retry_now) begin
                            // Reload the search's code moved toward fast, then restart
                            retry    <= retry + 3'd1;
                            retrying <= 1'b1;
                            coarse_q <= search_coarse;
                        end else if (trial_failed) begin
                            // Drop the neighbour that failed and go on with the next
                            learn_resume <= 1'b1;
                            coarse_q     <= coarse_home;
                            if (learn == LEARN_UP || learn == LEARN_BACK_UP || learn == LEARN_TRY_UP) begin
                                k_up_valid <= 1'b0;
                                learn      <= learn_t'(near_up_v ? LEARN_TRY_END : LEARN_FINISH);
                            end else if (learn == LEARN_END || learn == LEARN_BACK_END || learn == LEARN_TRY_END) begin
                                k_up_end_valid   <= near_up_v ? 1'b0 : k_up_end_valid;
                                k_down_end_valid <= near_up_v ? k_down_end_valid : 1'b0;
                                learn            <= learn_t'(near_up_v ? LEARN_TRY_DOWN : LEARN_TRY_UP);
                            end else begin
                                k_down_valid <= 1'b0;
                                learn        <= learn_t'(near_up_v ? LEARN_FINISH : LEARN_TRY_END);
                            end
                        end
                    INJECT: begin
                        restarting  <= 1'b1;
                        learn_after <= 1'b0;
                        fallback    <= 1'b0;
                        if (!fallback)
                            relearn <= '0;
                        if (state == OPEN || state == SAR)
                            k_kept_valid <= 1'b0;
                        if (state == OPEN) begin
                            // Run the ring open until the stored codes have loaded,
                            // because st_retime loads only on a running ring
                            coarse_q   <= manual_coarse;
                            k_up_use    <= manual_k;
                            k_down_use  <= manual_k;
                            k_up_back   <= manual_k;
                            k_down_back <= manual_k;
                            calibrated <= 1'b1;
                            preloading <= 1'b1;
                            start_wait <= 2'd3;
                            skip_first <= 2'd2;
                        end else if (state == SAR && learn_search) begin
                            // Settle at the neighbour code and go on with the trial
                            coarse_q     <= sar_coarse;
                            learn_after  <= 1'b1;
                            learn_resume <= 1'b1;
                            start_wait   <= 2'd3;
                            skip_first   <= 2'd2;
                        end else if (state == SAR) begin
                            coarse_q      <= sar_coarse;
                            calibrated    <= 1'b1;
                            searched      <= 1'b1;
                            search_coarse <= sar_coarse;
                            search_fine   <= sar_fine;
                            learn_after <= !learn_failed && !fallback;
                            if (fallback && sar_coarse != coarse_q)
                                relearn <= '0;
                            // Take the estimate for both directions until LEARN measures them
                            if (!fallback && sar_k_valid) begin
                                k_up_use    <= sar_k;
                                k_up_back   <= sar_k;
                                k_down_use  <= sar_k;
                                k_down_back <= sar_k;
                            end
                            start_wait  <= 2'd3;
                            skip_first  <= 2'd2;
                        end else if (learn_resume) begin
                            // Restart at the home code after a failed trial
                            learn_after <= 1'b1;
                            start_wait  <= inj_en_q ? 2'd0 : 2'd2;
                            skip_first  <= 2'd2;
                        end else if (retrying) begin
                            // Restart at the code just reloaded, as after the search
                            retrying    <= 1'b0;
                            learn_after <= !learn_failed && !fallback;
                            start_wait  <= inj_en_q ? 2'd0 : 2'd2;
                            skip_first  <= 2'd2;
                        end else begin
                            // Wake with the codes kept in st_retime. The restart
                            // frame's decision carries the whole phase step of the
                            // standby, so it is skipped as after a search.
                            start_wait <= inj_en_q ? 2'd0 : 2'd2;
                            skip_first <= 2'd2;
                        end
                    end
                    LEARN, TRACK: begin
                        skip        <= skip_first;
                        learn_count <= '0;
                        if (state_next == LEARN && learn_resume)
                            learn_resume <= 1'b0;
                        else if (state_next == LEARN)
                            learn <= LEARN_HOME;
                        else
                            learn <= LEARN_FINISH;
                        if (state == INJECT && !learn_resume) begin
                            k_up_valid       <= 1'b0;
                            k_down_valid     <= 1'b0;
                            k_up_end_valid   <= 1'b0;
                            k_down_end_valid <= 1'b0;
                        end
                    end
                    default: ;
                endcase
            end

            // Learn K from trial handovers to both neighbours. Toward the nearer
            // fine end the trials are mixed: the code runs in turn at the trial
            // code and at a fixed code, so each frame holds four periods of each
            // and the loop settles where the two periods straddle the home period.
            if (state == LEARN && state_next == LEARN) begin
                case (learn)
                    LEARN_HOME:
                        if (averaged) begin
                            coarse_home <= coarse_q;
                            home_fresh  <= 1'b1;
                            learn       <= learn_t'(home_near_up ? LEARN_TRY_UP : LEARN_TRY_DOWN);
                        end else if (int'(learn_count) >= LEARN_LIMIT)
                            learn <= LEARN_FINISH;
                    LEARN_TRY_UP: begin
                        learn_count <= '0;
                        pair_fine   <= 8'(pair_up);
                        pair_x8_q   <= 13'(near_up_v ? pair_x8 : int'(home_x8_v));
                        if (try_up) begin
                            coarse_q <= coarse_q + 4'd1;
                            skip     <= 2'd2;
                            learn    <= LEARN_UP;
                            if (near_up_v)
                                mix_start_near();
                        end else
                            learn <= learn_t'(near_up_v ? LEARN_TRY_END : LEARN_FINISH);
                    end
                    LEARN_UP:
                        if (!mix_ramping && trial_over) begin
                            finish       <= FINISH_UP;
                            finish_ok    <= averaged && coarse_q == coarse_home + 4'd1;
                            learn_search <= 1'b0;
                            learn        <= LEARN_BACK_UP;
                            mix_leave(pair_fine);
                        end
                    LEARN_BACK_UP: begin
                        coarse_q <= coarse_home;
                        if (!mix_on) begin
                            skip  <= 2'd2;
                            learn <= learn_t'(near_up_v ? LEARN_TRY_END : LEARN_FINISH);
                        end
                    end
                    LEARN_TRY_DOWN: begin
                        learn_count <= '0;
                        pair_fine   <= 8'(pair_down);
                        pair_x8_q   <= 13'(near_up_v ? int'(home_x8_v) : pair_x8);
                        if (try_down) begin
                            coarse_q <= coarse_q - 4'd1;
                            skip     <= 2'd2;
                            learn    <= LEARN_DOWN;
                            if (!near_up_v)
                                mix_start_near();
                        end else
                            learn <= learn_t'(near_up_v ? LEARN_FINISH : LEARN_TRY_END);
                    end
                    LEARN_DOWN:
                        if (!mix_ramping && trial_over) begin
                            finish       <= FINISH_DOWN;
                            finish_ok    <= averaged && coarse_q + 4'd1 == coarse_home;
                            learn_search <= 1'b0;
                            learn        <= LEARN_BACK_DOWN;
                            mix_leave(pair_fine);
                        end
                    LEARN_BACK_DOWN: begin
                        coarse_q <= coarse_home;
                        if (!mix_on) begin
                            skip  <= 2'd2;
                            learn <= learn_t'(near_up ? LEARN_FINISH : LEARN_TRY_END);
                        end
                    end

                    // Hold the neighbour at its end facing the home code and walk
                    // the home code, which gives K for the way back over the step.
                    // When that end lies past the pair's limit, settle on the
                    // neighbour at the home period instead, and take the way back
                    // from the line through this pair and the near trial's.
                    LEARN_TRY_END: begin
                        learn_count <= '0;
                        end_plain   <= !try_end_q;
                        if (try_end_q) begin
                            skip       <= 2'd2;
                            learn      <= LEARN_END;
                            mix_coarse <= near_up ? coarse_q + 4'd1 : coarse_q - 4'd1;
                            mix_fine   <= near_up ? 8'd0 : 8'd255;
                            mix_start(1'b1, end_proxy_q, end_start_q, ramp_side(ramp_offset(end_proxy_q, 3'd1, fine_home_v), 1'b0, fine_home_v, home_twice_v),
                                      ramp_side(ramp_offset(end_proxy_q, 3'd1, fine_home_v), 1'b1, fine_home_v, home_twice_v));
                        end else if (try_plain_end_q) begin
                            coarse_q <= near_up ? coarse_q + 4'd1 : coarse_q - 4'd1;
                            skip     <= 2'd2;
                            learn    <= LEARN_END;
                        end else
                            learn <= learn_t'(near_up ? LEARN_TRY_DOWN : LEARN_TRY_UP);
                    end
                    LEARN_END:
                        if (!mix_ramping && trial_over && end_plain) begin
                            finish       <= FINISH_END;
                            finish_ok    <= averaged;
                            finish_plain <= 1'b1;
                            learn        <= LEARN_BACK_END;
                        end else if (!mix_ramping && trial_over) begin
                            finish       <= FINISH_END;
                            finish_ok    <= averaged && !strayed;
                            finish_plain <= 1'b0;
                            learn        <= LEARN_BACK_END;
                            mix_leave(8'(int'(home_twice) - int'(fine_running)));
                        end
                    LEARN_BACK_END: begin
                        coarse_q <= coarse_home;
                        if (!mix_on) begin
                            skip  <= 2'd2;
                            learn <= learn_t'(near_up ? LEARN_TRY_DOWN : LEARN_TRY_UP);
                        end
                    end
                    default: ;
                endcase
            end

            // Average the code over eight decisions once the walk has settled,
            // which places the home code and each trial's match to an eighth of
            // an LSB, where the settled code alone is off by up to one LSB
            if (state == LEARN && learn != LEARN_FINISH && decide && !averaging && settled) begin
                averaging     <= 1'b1;
                average_count <= '0;
                average_sum   <= '0;
            end else if (averaging && decide) begin
                average_count <= average_count + 3'd1;
                average_sum   <= average_total;
            end
            if (averaged || state_next != LEARN || (state == LEARN && state_next == LEARN
                    && (learn == LEARN_TRY_UP || learn == LEARN_TRY_DOWN || learn == LEARN_TRY_END)))
                averaging <= 1'b0;

            // Ramp a mixed trial in and out on the home code, mirrored about the
            // home fine code in four steps, so that no frame strays from the home
            // period by more than a quarter of the mirror's width. The neighbour
            // code takes its place between the ramps.
            if (mix_on)
                mix_phase <= !mix_phase;
            if (mix_ramping && mix_rising && mix_count == 3'd4) begin
                mix_ramping <= 1'b0;
                skip        <= 2'd2;
            end else if (mix_ramping && !mix_rising && mix_count == 3'd1) begin
                mix_ramping <= 1'b0;
                mix_on      <= 1'b0;
                skip        <= 2'd2;
            end else if (mix_ramping)
                mix_ramp_at(mix_proxy, mix_rising ? mix_count + 3'd1 : mix_count - 3'd1);
            if (state_next != LEARN) begin
                mix_on      <= 1'b0;
                mix_ramping <= 1'b0;
            end

            // Carry K from the mixed trial at the near end to the end itself, on
            // the line through its pair and the second pair, and after a plain
            // second trial find on that line where the way back lands, all in
            // eighths of an LSB. Each job takes its operands in one cycle, then
            // runs a serial multiply and a restoring division of 33 cycles, while
            // the far neighbour's trial or the first decisions of TRACK go on. A
            // handover or any other state drops them, because K then belongs to
            // another code.
            if (!(state_next == LEARN || state_next == TRACK) || carry_up || carry_down) begin
                extend_pending <= 1'b0;
                back_pending   <= 1'b0;
                extend_busy    <= 1'b0;
                extend_prep    <= 1'b0;
            end else if (!extend_busy && !extend_prep && (extend_pending || back_pending)) begin
                extend_prep   <= 1'b1;
                job_minus_q   <= job_minus;
                job_ready_q   <= job_ready;
                job_factor_q  <= 11'(job_factor);
                job_times_q   <= 11'(job_times);
                job_divisor_q <= 11'(job_divisor);
            end else if (!extend_busy && extend_prep) begin
                extend_prep <= 1'b0;
                extend_job  <= !extend_pending;
                if (extend_pending)
                    extend_pending <= 1'b0;
                else
                    back_pending <= 1'b0;
                if (job_ready_q) begin
                    extend_busy  <= 1'b1;
                    extend_step  <= 6'd33;
                    extend_num   <= '0;
                    extend_quot  <= 22'(job_factor_q);
                    extend_den   <= job_times_q;
                    extend_minus <= job_minus_q;
                end
            end else if (extend_busy && extend_step > 6'd22) begin
                extend_num  <= (extend_num << 1) + (extend_quot[10] ? 22'(extend_den) : 22'd0);
                extend_quot <= extend_quot << 1;
                extend_step <= extend_step - 6'd1;
                if (extend_step == 6'd23) begin
                    extend_num  <= (extend_num << 1) + (extend_quot[10] ? 22'(extend_den) : 22'd0)
                                 + 22'(job_divisor_q[10:1]);
                    extend_den  <= job_divisor_q;
                    extend_quot <= '0;
                    extend_rem  <= '0;
                end
            end else if (extend_busy && extend_step != 0) begin
                extend_num  <= extend_num << 1;
                extend_step <= extend_step - 6'd1;
                if (extend_shift >= {1'b0, extend_den}) begin
                    extend_rem  <= extend_shift - {1'b0, extend_den};
                    extend_quot <= {extend_quot[20:0], 1'b1};
                end else begin
                    extend_rem  <= extend_shift;
                    extend_quot <= {extend_quot[20:0], 1'b0};
                end
            end else if (extend_busy) begin
                extend_busy <= 1'b0;
                if (extend_fits && !extend_job) begin
                    if (near_up)
                        k_up <= 8'(extended_k);
                    else
                        k_down <= 8'(extended_k);
                end
                if (extend_job) begin
                    if (near_up) begin
                        k_up_end       <= 8'(extended_k);
                        k_up_end_valid <= extend_fits;
                    end else begin
                        k_down_end       <= 8'(extended_k);
                        k_down_end_valid <= extend_fits;
                    end
                end
            end

            // Take the K learned in each direction, also as the first guess
            // for the way back over the same step
            if (state == LEARN && state_next == TRACK) begin
                if (k_up_valid) begin
                    k_up_use  <= k_up;
                    k_up_back <= k_up_end_valid ? k_up_end : k_up;
                end else if (k_up_end_valid) begin
                    k_up_use  <= k_up_end;
                    k_up_back <= k_up_end;
                end
                if (k_down_valid) begin
                    k_down_use  <= k_down;
                    k_down_back <= k_down_end_valid ? k_down_end : k_down;
                end else if (k_down_end_valid) begin
                    k_down_use  <= k_down_end;
                    k_down_back <= k_down_end;
                end
            end

            // Put a carried K in use when it comes after LEARN
            if (extend_busy && extend_step == 0 && extend_fits && state_next == TRACK
                    && !carry_up && !carry_down) begin
                if (extend_job && near_up)
                    k_up_back <= 8'(extended_k);
                else if (extend_job)
                    k_down_back <= 8'(extended_k);
                else if (near_up)
                    k_up_use <= 8'(extended_k);
                else
                    k_down_use <= 8'(extended_k);
            end

            // Hand over past an end, then relearn K at the first sign change.
            // A step has one K for each direction, because the fine LSB differs
            // between its two coarse codes, so the K of the way back over the
            // step just crossed is kept apart from the K of the way there. The
            // step left behind is kept too, for a return to this code.
            if (state == TRACK && state_next == TRACK) begin
                if (carry_up) begin
                    coarse_q     <= coarse_q + 4'd1;
                    k_down_use   <= k_up_back;
                    k_down_back  <= k_up_use;
                    k_up_back    <= k_kept_above ? k_kept_down : k_up_use;
                    if (k_kept_above)
                        k_up_use <= k_kept_up;
                    k_kept_up    <= k_down_back;
                    k_kept_down  <= k_down_use;
                    k_kept_step  <= coarse_q - 4'd1;
                    k_kept_valid <= coarse_q != 0;
                end else if (carry_down) begin
                    coarse_q     <= coarse_q - 4'd1;
                    k_up_use     <= k_down_back;
                    k_up_back    <= k_down_use;
                    k_down_back  <= k_kept_below ? k_kept_up : k_down_use;
                    if (k_kept_below)
                        k_down_use <= k_kept_down;
                    k_kept_up    <= k_up_use;
                    k_kept_down  <= k_up_back;
                    k_kept_step  <= coarse_q;
                    k_kept_valid <= 1'b1;
                end

                if (carry_up || carry_down) begin
                    skip      <= 2'd2;
                    relearn   <= carry_up ? 2'd1 : 2'd2;
                    fine_from <= fine_running;
                    watching  <= 1'b1;
                end else if (relearn != 0 && sign_change) begin
                    // Keep the K just measured for the next crossing the same way
                    if (relearn_k >= K_MIN && relearn_k <= K_MAX) begin
                        if (relearn == 2'd1)
                            k_down_back <= 8'(relearn_k);
                        else
                            k_up_back <= 8'(relearn_k);
                    end
                    relearn  <= '0;
                    watching <= 1'b0;
                end
            end

            // Drive the analog blocks from the next state
            core_rst_n_q <= state_next != OPEN;
            arm_q        <= (state_next == INJECT && !(state == OPEN || preloading))
                         || state_next == LEARN || state_next == TRACK;
            case (state_next)
                INJECT:
                    inj_en_q <= (state == INJECT) ? (!preloading && start_wait <= 2'd2) : inj_en_q;
                LEARN, TRACK:
                    inj_en_q <= 1'b1;
                STANDBY:
                    inj_en_q <= calibrated && state == state_next && int'(timer) + 1 >= STOP_CYCLES;
                REF_LOST:
                    inj_en_q <= calibrated && state == state_next
                             && int'(timer) + 1 >= STOP_CYCLES + (reloading ? RELOAD_CYCLES : 0);
                default:
                    inj_en_q <= 1'b0;
            endcase
        end
    end

    // Pick the trial handovers of LEARN, skipping a neighbour that is absent
    // or whose settled code would fall outside the fine range
    assign try_up    = int'(coarse_q) < COARSE_MAX && pair_up >= int'(k_up_use) + TRIAL_MARGIN;
    assign try_down  = coarse_q != 0 && pair_down + int'(k_down_use) + TRIAL_MARGIN <= 255;

    // The mixed trial at the near end matches the neighbour with the home code
    // at near_pair, mirrored about the home code within MIRROR_MAX and the fine range
    always_comb begin
        if (near_up_v) begin
            near_pair = int'(fine_home_v) + MIRROR_MAX;
            if (near_pair > 255) near_pair = 255;
            if (near_pair > int'(home_twice_v)) near_pair = int'(home_twice_v);
        end else begin
            near_pair = int'(fine_home_v) - MIRROR_MAX;
            if (near_pair < 0) near_pair = 0;
            if (near_pair < int'(home_twice_v) - 255) near_pair = int'(home_twice_v) - 255;
        end
    end

    assign near_ramp_home   = ramp_side(ramp_offset(8'(near_pair), 3'd1, fine_home_v), 1'b0, fine_home_v, home_twice_v);
    assign near_ramp_mirror = ramp_side(ramp_offset(8'(near_pair), 3'd1, fine_home_v), 1'b1, fine_home_v, home_twice_v);

    assign pair_up   = near_up_v ? near_pair : int'(fine_home_v);
    assign pair_down = near_up_v ? int'(fine_home_v) : near_pair;

    // The home code that matches the neighbour's end lies where the near trial's
    // K puts it, and is walked there mirrored about the home code
    always_comb begin
        if (near_up_v)
            end_guess = int'(home_twice_v) - int'(k_up_valid ? k_up : k_up_use);
        else
            end_guess = int'(home_twice_v) - 255 + int'(k_down_valid ? k_down : k_down_use);

        // Start within MIRROR_MAX of the home code with the mirror in range. A
        // guess up to GUESS_SLACK past that is clamped, because the near trial's
        // K is taken short of the end and leaves the guess that far off.
        end_low  = int'(fine_home_v) - MIRROR_MAX;
        end_high = int'(fine_home_v) + MIRROR_MAX;
        if (end_low < TRIAL_MARGIN) end_low = TRIAL_MARGIN;
        if (end_low < int'(home_twice_v) - 255) end_low = int'(home_twice_v) - 255;
        if (end_high > 255 - TRIAL_MARGIN) end_high = 255 - TRIAL_MARGIN;
        if (end_high > int'(home_twice_v)) end_high = int'(home_twice_v);
        try_end = (near_up_v ? int'(coarse_q) < COARSE_MAX : coarse_q != 0) && end_low <= end_high
               && end_guess >= end_low - GUESS_SLACK && end_guess <= end_high + GUESS_SLACK;
        end_start = end_guess < end_low ? end_low : end_guess > end_high ? end_high : end_guess;

        // Stop a walk that leaves the pair's limit, to keep every pulse at 40%
        strayed = int'(fine_next) > int'(fine_home) + MIRROR_MAX + TRIAL_MARGIN
               || int'(fine_next) + MIRROR_MAX + TRIAL_MARGIN < int'(fine_home);
    end

    // The home code as the registers hold it from the cycle after its average
    assign fine_home_v  = home_fresh ? 8'((12'(trial_total) + 12'd4) >> 3) : fine_home;
    assign home_x8_v    = home_fresh ? trial_total : home_x8;
    assign home_twice_v = home_fresh ? 9'((12'(trial_total) + 12'd2) >> 2) : home_twice;
    assign near_up_v    = home_fresh ? home_up_next : near_up;
    assign home_up_next = learn == LEARN_TRY_UP;

    // Measure toward the nearer fine end that has a coarse code beyond it
    assign home_near_up = coarse_q == 0 || (int'(coarse_q) != COARSE_MAX && int'(average_total) + 4 >= 8 * 128);

    // The plain second trial starts on the neighbour from the near trial's K
    always_comb begin
        plain_start   = near_up_v ? int'(fine_home_v) - int'(k_up_valid ? k_up : k_up_use)
                                : int'(fine_home_v) + int'(k_down_valid ? k_down : k_down_use);
        try_plain_end = (near_up_v ? int'(coarse_q) < COARSE_MAX : coarse_q != 0)
                     && (near_up_v ? k_up_valid : k_down_valid)
                     && plain_start >= TRIAL_MARGIN && plain_start <= 255 - TRIAL_MARGIN;
    end

    // End a trial once its code is averaged, at a fine end, or after the decision limit
    assign average_total = average_sum + 11'(fine_next);
    assign averaged      = averaging && decide && average_count == 3'd7;
    assign trial_over    = averaged || pinned || int'(learn_count) >= LEARN_LIMIT
                        || (learn == LEARN_END && !end_plain && decide && strayed);

    // Take K in eighths of an LSB: the trial's averaged code against the home
    // code that it matches, mirrored about the averaged home code when mixed
    assign pair_x8     = 8 * near_pair + 2 * int'(home_x8_v) - 8 * int'(home_twice_v);
    assign finish_k_x8 = (finish == FINISH_UP) ? int'(pair_x8_q) - int'(trial_total)
                                               : int'(trial_total) - int'(pair_x8_q);
    assign finish_k    = (finish_k_x8 + 4) / 8;

    // The home code that matches the neighbour's end, and the plain second
    // trial's K at the home code
    assign finish_end_x8  = 2 * int'(home_x8) - int'(trial_total);
    assign finish_end_k   = near_up ? (finish_end_x8 + 4) / 8 : (8 * 255 - finish_end_x8 + 4) / 8;
    assign finish_plain_k = near_up ? (int'(home_x8) - int'(trial_total) + 4) / 8
                                    : (int'(trial_total) - int'(home_x8) + 4) / 8;

    // Both jobs work in eighths of an LSB on the line through the near trial's
    // pair (near_place, near_k) and the second pair, placed on the home code.
    // The near-end job moves K along it to the fine end: near_k + (end -
    // near_place) x dK / dplace. The way-back job finds the home code where the
    // neighbour's end lands, from the neighbour codes y of the two pairs:
    // near_place + (y_end - y) x dplace / dy. Each is factor x multiplicand /
    // divisor with its sign.
    always_comb begin
        job_sel     = !extend_pending;
        near_y      = near_up ? near_place - near_k : near_place + near_k;
        second_y    = near_up ? second_pair - second_k : second_pair + second_k;
        pair_delta  = second_pair - near_place;
        k_delta     = second_k - near_k;
        y_delta     = second_y - near_y;
        job_first   = job_sel ? (near_up ? 14'sd0 : 14'sd2040) - near_y : (near_up ? 14'sd2040 : 14'sd0) - near_place;
        job_second  = job_sel ? pair_delta : k_delta;
        job_third   = job_sel ? y_delta : pair_delta;
        job_minus   = (job_first < 0) != (job_second < 0) != (job_third < 0);
        job_factor  = job_first < 0 ? -job_first : job_first;
        job_times   = job_second < 0 ? -job_second : job_second;
        job_divisor = job_third < 0 ? -job_third : job_third;
        job_ready   = job_divisor >= 8 * SLOPE_MIN && job_factor < 2048 && job_times < 2048 && job_divisor < 2048
                   && (job_sel ? (pair_delta >= 8 * SLOPE_MIN || pair_delta <= -8 * SLOPE_MIN)
                               : (near_up ? k_up_valid : k_down_valid) && job_factor >= 4);

        // The near-end job gives K at the end, the way-back job the home code
        // where the way back lands, whose K is its distance from the neighbour's end
        extend_quotient = (extend_quot > 22'd2040) ? 14'sd2040 : signed'(14'(extend_quot));
        if (!extend_job)
            extended_k = extend_minus ? near_k - extend_quotient : near_k + extend_quotient;
        else begin
            extended_k = extend_minus ? near_place - extend_quotient : near_place + extend_quotient;
            if (!near_up)
                extended_k = 14'sd2040 - extended_k;
        end
        extended_k  = (extended_k + 14'sd4) >>> 3;
        extend_fits = extended_k >= K_MIN && extended_k <= K_MAX;
    end

    assign extend_shift = {extend_rem[10:0], extend_num[21]};

    // A kept step lies just above or just below the new code of a carry
    assign k_kept_above = k_kept_valid && k_kept_step == coarse_q + 4'd1;
    assign k_kept_below = k_kept_valid && k_kept_step == coarse_q - 4'd2;
    assign relearn_k = (relearn == 2'd1) ? int'(fine_from) - int'(fine_next)
                                         : int'(fine_next) - int'(fine_from);

    // Load the integrator at each start and trial handover
    always_comb begin
        load      = 1'b0;
        load_fine = fine_running;
        load_walk = 1'b0;
        if (state_next == INJECT && state != INJECT) begin
            load      = 1'b1;
            load_walk = state == SAR || retrying;
            if (state == OPEN)
                load_fine = manual_fine;
            else if (state == SAR)
                load_fine = sar_fine;
            else if (learn_resume)
                load_fine = fine_home;
        end else if (retry_now) begin
            load      = 1'b1;
            load_fine = retry_fine;
        end else if (trial_failed && state_next == REF_LOST) begin
            load      = 1'b1;
            load_fine = fine_home_v;
        end else if (state == LEARN && state_next == LEARN) begin
            case (learn)
                LEARN_TRY_UP: begin
                    load      = try_up;
                    load_walk = 1'b1;
                    load_fine = 8'(pair_up - int'(k_up_use));
                end
                LEARN_BACK_UP, LEARN_BACK_DOWN, LEARN_BACK_END: begin
                    load      = 1'b1;
                    load_fine = fine_home;
                end
                LEARN_TRY_DOWN: begin
                    load      = try_down;
                    load_walk = 1'b1;
                    load_fine = 8'(pair_down + int'(k_down_use));
                end
                LEARN_TRY_END: begin
                    load      = try_end_q || try_plain_end_q;
                    load_walk = 1'b1;
                    load_fine = try_end_q ? end_start_q : plain_start_q;
                end
                default: ;
            endcase
        end
    end

    // Raise and drop run on the falling reference edge, so a restart waits
    // for the next rising edge with the window already armed.
    always_comb begin
        case (state)
            SAR:          run_level = sar_busy && !sar_done && !sar_fail;
            INJECT:       run_level = preloading || start_wait == 0;
            REF_LOST:     run_level = reloading && int'(timer) < RELOAD_CYCLES;
            LEARN, TRACK: run_level = 1'b1;
            default:      run_level = 1'b0;
        endcase
        if (!ctrl_run || stby_s || (lost_s && state != REF_LOST && !trial_failed && !retry_now))
            run_level = 1'b0;
    end

    always_ff @(negedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n)
            run_req <= 1'b0;
        else
            run_req <= run_level;

    sar_search search (
        .clk           (ref_clk),
        .rst_n         (rst_ref_n),
        .start         (sar_start),
        .fine_only     (state != OPEN),
        .keep_coarse   (learn_search_now || neighbour_now),
        .start_coarse  (neighbour_now ? neighbour_coarse : coarse_q),
        .running_coarse (coarse_q),
        .start_fine    (fine_running),
        .abort         (state_next != SAR),
        .busy          (sar_busy),
        .done          (sar_done),
        .fail          (sar_fail),
        .fail_fast     (sar_fail_fast),
        .load_enable   (sar_load_enable),
        .coarse        (sar_coarse),
        .fine          (sar_fine),
        .k_valid       (sar_k_valid),
        .k_estimate    (sar_k),
        .count_request (count_request),
        .count_done    (count_done),
        .count         (count)
    );

    edge_counter counter (
        .ref_clk  (ref_clk),
        .ring_clk (ring_clk),
        .div_clk  (div_clk),
        .rst_n    (rst_ref_n),
        .q        (q),
        .request  (count_request),
        .done     (count_done),
        .count    (count)
    );

    watchdog dog (
        .ref_clk  (ref_clk),
        .div_clk  (div_clk),
        .rst_n    (rst_ref_n),
        .arm      (arm_q),
        .injected (injected),
        .lost     (wd_lost),
        .missing  (wd_missing),
        .timeout  (wd_timeout)
    );

    bb_integrator integrator (
        .clk              (ref_clk),
        .rst_n            (rst_ref_n),
        .early            (early),
        .decide           (decide),
        .load             (load),
        .load_fine        (load_fine),
        .load_walk        (load_walk),
        .frac_bits        (frac_bits),
        .carry_up_ok      (state == TRACK && int'(coarse_q) < COARSE_MAX),
        .carry_down_ok    (state == TRACK && coarse_q != 0),
        .carry_keep_steps (lock_q),
        .fine_floor       (coarse_q == 0 ? 8'(FINE_FLOOR) : 8'd0),
        .k_up             (k_up_use),
        .k_down           (k_down_use),
        .fine             (fine_running),
        .fine_next        (fine_next),
        .acquire          (),
        .sign_change      (sign_change),
        .settled          (settled),
        .carry_up         (carry_up),
        .carry_down       (carry_down),
        .pinned           (pinned)
    );

    lock_detect detector (
        .clk         (ref_clk),
        .rst_n       (rst_ref_n),
        .restart     (state_next != TRACK),
        .decide      (decide),
        .early       (early),
        .injected    (injected_mid),
        .fine        (fine_running),
        .window      (lock_window),
        .min_changes (lock_changes),
        .pause       (carry_up || carry_down),
        .pinned      (pinned && state == TRACK),
        .lock        (lock_q),
        .lost        (lock_lost)
    );

    // Drive the codes, the search's while it runs. In a mixed trial the even
    // cycles carry the neighbour's side and the odd cycles the home code's side.
    always_comb begin
        if (mix_ramping) begin
            mix_out_coarse = coarse_home;
            mix_out_fine   = mix_phase ? ramp_mirror_q : ramp_home_q;
        end else if (mix_end_trial) begin
            mix_out_coarse = mix_phase ? coarse_q : mix_coarse;
            mix_out_fine   = mix_phase ? fine_running : mix_fine;
        end else begin
            mix_out_coarse = mix_phase ? coarse_home : coarse_q;
            mix_out_fine   = mix_phase ? mix_mirror_q : fine_running;
        end
    end

    assign coarse = (state == SAR) ? sar_coarse : mix_on ? mix_out_coarse : coarse_q;
    assign fine_pick = (state == SAR) ? sar_fine : mix_on ? mix_out_fine : fine_running;

    // Keep the ring at or below its fastest period, whatever code a step aims at
    assign fine = (coarse == 0 && int'(fine_pick) < FINE_FLOOR) ? 8'(FINE_FLOOR) : fine_pick;
    assign req    = (state == OPEN) ? 1'b0 : (state == SAR) ? sar_load_enable : 1'b1;

    st_encode encoder (
        .coarse (coarse),
        .fine   (fine),
        .s      (s),
        .t      (t),
        .f      (f)
    );

    // The watchdog acts on injection and the flags at once
    assign core_rst_n = core_rst_n_q;
    assign inj_en     = inj_en_q && !wd_lost;
    assign lock       = lock_q && !wd_lost;
    // A trial handover that times out in LEARN is not a loss of lock
    assign lol        = lol_q || (wd_lost && state != LEARN && !learn_resume && !learn_search
                                  && !(searched && restarting && !wd_missing));
    assign cal_fail   = cal_fail_q;

endmodule
