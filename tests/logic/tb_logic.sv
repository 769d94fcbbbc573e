// Logic bench around the model
`timescale 1ns/1ps

module tb_logic;

    // Path of the logic in the model, for the count probe
    `define LOGIC dut.logic_core

    // Register map
    localparam logic [3:0] CTRL    = 4'd0;
    localparam logic [3:0] STATUS  = 4'd1;
    localparam logic [3:0] COARSE  = 4'd2;
    localparam logic [3:0] FINE    = 4'd3;
    localparam logic [3:0] K       = 4'd4;
    localparam logic [3:0] LOCKCFG = 4'd5;
    localparam logic [3:0] CAUSE   = 4'd6;

    localparam logic [7:0] CAUSE_WINDOW = 8'd3;

    localparam logic [7:0] CTRL_RUN       = 8'h01;
    localparam logic [7:0] CTRL_F2        = 8'h10;
    localparam logic [7:0] CTRL_CLEAR_LOL = 8'h20;
    localparam logic [7:0] CTRL_START     = CTRL_RUN | CTRL_F2;

    localparam logic [2:0] STATE_OPEN    = 3'd0;
    localparam logic [2:0] STATE_SAR     = 3'd1;
    localparam logic [2:0] STATE_INJECT  = 3'd2;
    localparam logic [2:0] STATE_TRACK   = 3'd4;
    localparam logic [2:0] STATE_REF_LOST = 3'd6;
    localparam logic [2:0] STATE_STANDBY = 3'd5;

    // Limits and lengths
    localparam real COLD_LOCK_NS       = 4000.0;
    localparam int  COLD_LOCK_CYCLES   = 400;
    localparam int  HELD_CYCLES        = 64;
    localparam real EDGE_SPREAD_MAX_PS = 50.0;
    localparam int  RELOCK_CYCLES      = 24;
    localparam int  REF_LOST_CYCLES    = 8;
    localparam int  LOCK_WINDOW        = 8;
    localparam int  CALIBRATION_LIMIT  = 1200;
    localparam int  WITHHELD_CYCLES    = 1200;
    localparam real STUCK_NS           = 1000.0;
    localparam real PHASE_STEP_NS      = 0.05;
    localparam int  SWEEP_DECISIONS    = 2;
    localparam int  SEARCH_DECIDE      = 5;
    localparam int  STANDBY_POINTS     = 25;
    localparam real MIN_PULSE          = 0.4;
    localparam real RAMP_STEP_NS       = 0.002;
    localparam int  RAMP_CYCLES        = 4000;
    localparam int  RETRY_LIMIT_CYCLES = 600;
    localparam int  RESTARTS_MAX       = 8;
    localparam real LOCKCFG_STEP       = 0.012;
    localparam int  LOCKCFG_CYCLES     = 96;
    localparam real RELOCK_STEP        = 0.0067;

    // Pins of the IP
    logic       ref_in    = 1'b0;
    logic       rst_n     = 1'b0;
    logic       stby      = 1'b0;
    logic       reg_we    = 1'b0;
    logic [3:0] reg_addr  = STATUS;
    logic [7:0] reg_wdata = 8'd0;
    wire  [7:0] reg_rdata;
    wire        clk_out;
    wire        lock;
    wire        lol;
    wire        cal_fail;
    wire  [3:0] coarse;
    wire  [7:0] fine;

    aramdll_model dut (
        .ref_in    (ref_in),
        .rst_n     (rst_n),
        .stby      (stby),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .clk_out   (clk_out),
        .lock      (lock),
        .lol       (lol),
        .cal_fail  (cal_fail),
        .coarse    (coarse),
        .fine      (fine)
    );

    // Check bookkeeping
    int checks = 0;
    int failed = 0;

    task automatic check(input bit ok, input string label, input string reason);
        checks++;
        if (ok) begin
            $display("check PASS %s", label);
        end else begin
            failed++;
            $display("check FAIL %s: %s", label, reason);
        end
    endtask

    // Reference source
    real    ref_period_ns = 10.0;
    real    ref_shift_ns  = 0.0;
    int     drop_edges    = 0;
    real    stuck_ns      = 0.0;
    logic   stuck_level   = 1'b0;

    initial begin
        #3.0;
        forever begin
            if (stuck_ns > 0.0) begin
                ref_in = stuck_level;
                #(stuck_ns);
                stuck_ns = 0.0;
                ref_in = 1'b0;
                #(ref_period_ns / 2.0);
            end else if (drop_edges > 0) begin
                drop_edges--;
                #(ref_period_ns);
            end else begin
                ref_in = 1'b1;
                #(ref_period_ns / 2.0);
                ref_in = 1'b0;
                #(ref_period_ns / 2.0 + ref_shift_ns);
                ref_shift_ns = 0.0;
            end
        end
    end

    // Measure the eighth-edge error of each reference frame: the period that
    // the reference closed, less the mean of the ring's own seven
    real last_rise        = -1.0;
    real last_period      = 0.0;
    real frame_period [8];
    int  frame_periods    = 0;
    real edge_error_ps    = 0.0;
    bit  edge_error_valid = 1'b0;
    int  clk_edges        = 0;

    function automatic real eighth_edge_error();
        real mean;
        real others;
        int  closed;

        mean = 0.0;
        for (int i = 0; i < 8; i++)
            mean += frame_period[i] / 8.0;
        closed = 0;
        for (int i = 1; i < 8; i++)
            if (magnitude(frame_period[i] - mean) > magnitude(frame_period[closed] - mean))
                closed = i;
        others = (8.0 * mean - frame_period[closed]) / 7.0;
        return frame_period[closed] - others;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    always @(posedge clk_out) begin
        if (last_rise >= 0.0) begin
            last_period = $realtime - last_rise;
            if (frame_periods < 8)
                frame_period[frame_periods] = last_period;
            frame_periods++;
        end
        last_rise = $realtime;
        clk_edges++;
    end

    // Count clk_out pulses under 40% of the locked period, a reference period over 8
    real last_fall    = -1.0;
    int  short_pulses = 0;

    always @(negedge clk_out) begin
        if (last_rise >= 0.0 && $realtime - last_rise < MIN_PULSE * ref_period_ns / 8.0)
            short_pulses++;
        last_fall = $realtime;
    end

    always @(posedge clk_out)
        if (last_fall >= 0.0 && $realtime - last_fall < MIN_PULSE * ref_period_ns / 8.0)
            short_pulses++;

    always @(posedge ref_in) begin
        edge_error_valid = frame_periods == 8;
        if (edge_error_valid)
            edge_error_ps = 1000.0 * eighth_edge_error();
        frame_periods = 0;
    end

    // Keep the range of the eighth-edge error over a stretch of frames
    real edge_low_ps;
    real edge_high_ps;
    int  edge_frames;
    int  edge_gaps;

    task automatic edge_start;
        edge_low_ps  = 1.0e9;
        edge_high_ps = -1.0e9;
        edge_frames  = 0;
        edge_gaps    = 0;
    endtask

    task automatic edge_sample;
        if (!edge_error_valid) begin
            edge_gaps++;
        end else begin
            edge_frames++;
            if (edge_error_ps < edge_low_ps) edge_low_ps = edge_error_ps;
            if (edge_error_ps > edge_high_ps) edge_high_ps = edge_error_ps;
        end
    endtask

    task automatic edge_check(input string label);
        string reason;

        $display("%s: eighth-edge error %.1f to %.1f ps over %0d frames", label, edge_low_ps,
                 edge_high_ps, edge_frames);
        if (edge_gaps > 0)
            reason = $sformatf("%0d frames without eight clk_out periods", edge_gaps);
        else
            reason = $sformatf("eighth-edge error spread %.1f ps", edge_high_ps - edge_low_ps);
        check(edge_gaps == 0 && edge_high_ps - edge_low_ps <= EDGE_SPREAD_MAX_PS,
              {label, ".edge_spread"}, reason);
    endtask

    // Sample STATUS in the middle of each reference cycle
    logic [7:0] status = 8'd0;
    bit         state_seen [8];

    always @(negedge ref_in) begin
        if (reg_addr == STATUS && !reg_we) begin
            status = reg_rdata;
            state_seen[reg_rdata[7:5]] = 1'b1;
        end
    end

    task automatic forget_states;
        for (int i = 0; i < 8; i++)
            state_seen[i] = 1'b0;
    endtask

    // Register access on the falling reference edge
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_in);
        #0.1;
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ref_in);
        #0.1;
        reg_we    = 1'b0;
        reg_addr  = STATUS;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge ref_in);
        #0.1;
        reg_addr = address;
        #1.0;
        data = reg_rdata;
        reg_addr = STATUS;
    endtask

    // Wait a number of reference cycles
    task automatic cycles(input int count);
        repeat (count) @(negedge ref_in);
    endtask

    // Wait for lock and return the cycles taken, or -1
    task automatic wait_for_lock(input int limit, output int taken);
        taken = -1;
        for (int cycle = 1; cycle <= limit; cycle++) begin
            @(negedge ref_in);
            if (lock === 1'b1) begin
                taken = cycle;
                break;
            end
        end
    endtask

    // Hold lock for a number of cycles and check the output clock
    task automatic check_held(input string label, input int count, input bit clear_lol_first);
        int  dropped;
        int  lol_cycles;
        int  edges_at_start;
        int  edges;

        dropped    = 0;
        lol_cycles = 0;
        edge_start();
        @(negedge ref_in);
        edges_at_start = clk_edges;
        for (int cycle = 0; cycle < count; cycle++) begin
            @(negedge ref_in);
            if (lock !== 1'b1) dropped++;
            if (lol !== 1'b0) lol_cycles++;
            edge_sample();
        end
        edges = clk_edges - edges_at_start;
        check(dropped == 0, {label, ".lock_held"},
              $sformatf("lock low in %0d of %0d cycles", dropped, count));
        check(!clear_lol_first || lol_cycles == 0, {label, ".lol_low"},
              $sformatf("lol high in %0d of %0d cycles", lol_cycles, count));
        check(edges >= 8 * count - 1 && edges <= 8 * count + 1, {label, ".times_eight"},
              $sformatf("%0d clk_out edges in %0d reference cycles", edges, count));
        edge_check(label);
    endtask

    // Keep the code of each restart outside LEARN's trials and count the
    // retries of a first window
    logic [11:0] restart_code [RESTARTS_MAX];
    int          restarts = 0;
    int          retries  = 0;
    bit          withhold = 1'b0;

    // Hold the injection enable low at its flop from the end of the search,
    // so the restarted ring runs free and its window times out
    always @(posedge `LOGIC.ref_clk) begin
        if (withhold && `LOGIC.state == 3'd1 && `LOGIC.state_next == STATE_INJECT)
            force dut.logic_core.inj_en_q = 1'b0;
        if (`LOGIC.state != STATE_INJECT && `LOGIC.state_next == STATE_INJECT
            && !`LOGIC.learn_search && !`LOGIC.learn_resume) begin
            if (restarts < RESTARTS_MAX)
                restart_code[restarts] = {`LOGIC.coarse, `LOGIC.load_fine};
            restarts++;
        end
        if (`LOGIC.retry_now || `LOGIC.neighbour_now)
            retries++;
    end

    function automatic int repeated_restarts();
        int count;
        count = 0;
        for (int i = 1; i < restarts && i < RESTARTS_MAX; i++)
            for (int j = 0; j < i; j++)
                if (restart_code[i] == restart_code[j])
                    count++;
        return count;
    endfunction

    // Reset the IP, release it and start the loop
    real release_time;

    task automatic reset_and_start(input logic [7:0] control);
        rst_n = 1'b0;
        stby  = 1'b0;
        cycles(4);
        #1.0;
        rst_n = 1'b1;
        release_time = $realtime;
        restarts = 0;
        retries  = 0;
        cycles(2);
        write_register(CTRL, control);
    endtask

    // Lock from reset, return the cycles taken or -1
    task automatic cold_lock(input string label, output int taken);
        reset_and_start(CTRL_START);
        wait_for_lock(COLD_LOCK_CYCLES, taken);
        check(taken > 0, {label, ".locked"},
              $sformatf("no lock within %0d reference cycles", COLD_LOCK_CYCLES));
    endtask

    // Cold lock, held lock, flags and state
    task automatic case_cold_lock;
        int  taken;
        real lock_ns;

        cold_lock("cold", taken);
        lock_ns = $realtime - release_time;
        if (taken < 0)
            return;
        $display("cold: lock %.0f ns after reset release, coarse %0d fine %0d, %0d restarts",
                 lock_ns, coarse, fine, restarts);
        check(lock_ns <= COLD_LOCK_NS, "cold.lock_time",
              $sformatf("lock %.0f ns after reset release", lock_ns));
        check(retries == 0, "cold.first_window",
              $sformatf("the first window after the search was retried %0d times", retries));
        check(cal_fail === 1'b0, "cold.no_cal_fail", "cal_fail is high");
        check_held("cold", HELD_CYCLES, 1'b1);
        check(status[7:5] == STATE_TRACK, "cold.track",
              $sformatf("state %0d in lock", status[7:5]));
    endtask

    // Calibration that cannot reach eight times the reference
    task automatic case_calibration_failure(input logic [7:0] expected_cause);
        int  flagged_cycle;
        int  lock_cycles;
        logic [7:0] cause;

        reset_and_start(CTRL_START);
        flagged_cycle = -1;
        lock_cycles   = 0;
        for (int cycle = 1; cycle <= CALIBRATION_LIMIT; cycle++) begin
            @(negedge ref_in);
            if (lock === 1'b1) lock_cycles++;
            if (cal_fail === 1'b1 && flagged_cycle < 0) flagged_cycle = cycle;
        end
        $display("flag cal_fail %0d", cal_fail === 1'b1);
        check(flagged_cycle > 0, "calibration.cal_fail",
              $sformatf("cal_fail low %0d cycles after run", CALIBRATION_LIMIT));
        check(cal_fail === 1'b1, "calibration.cal_fail_held", "cal_fail fell again");
        check(status[2] == 1'b1, "calibration.status", "STATUS.cal_fail is low");
        check(lock_cycles == 0, "calibration.no_lock",
              $sformatf("lock high in %0d cycles", lock_cycles));
        read_register(CAUSE, cause);
        check(cause == expected_cause, "calibration.cause",
              $sformatf("CAUSE reads %0d, not %0d", cause, expected_cause));
    endtask

    // Wake with the reference 10% slower than the stored codes
    task automatic case_wake_period_error;
        int taken;
        int early_lock;
        int restart_cycle;

        cold_lock("wake", taken);
        if (taken < 0)
            return;
        check_held("wake.before", 16, 1'b1);
        stby = 1'b1;
        cycles(20);
        ref_period_ns = 1.1 * ref_period_ns;
        cycles(10);
        forget_states();
        stby = 1'b0;

        // Expect a new search before any lock
        early_lock    = 0;
        restart_cycle = -1;
        for (int cycle = 1; cycle <= 64 && restart_cycle < 0; cycle++) begin
            @(negedge ref_in);
            if (state_seen[STATE_OPEN] || state_seen[STATE_SAR])
                restart_cycle = cycle;
            else if (lock === 1'b1)
                early_lock++;
        end
        check(restart_cycle > 0, "wake.search_again",
              "the logic did not return to OPEN or SAR within 64 cycles of wake");
        check(early_lock == 0, "wake.no_stale_lock",
              $sformatf("lock high in %0d cycles before the new search", early_lock));
        wait_for_lock(COLD_LOCK_CYCLES, taken);
        check(taken > 0, "wake.relocked",
              $sformatf("no lock within %0d cycles of the new search", COLD_LOCK_CYCLES));
        if (taken > 0)
            check_held("wake.after", HELD_CYCLES, 1'b0);
    endtask

    // Count against the ring at start phases across a frame
    task automatic next_count(output int measured, output real expected);
        do
            @(posedge `LOGIC.ref_clk);
        while (`LOGIC.search.phase != SEARCH_DECIDE);
        measured = `LOGIC.search.measured;
        expected = `LOGIC.search.window_cycles * ref_period_ns / last_period;
    endtask

    task automatic case_count_start_phase;
        int  points;
        int  counted;
        int  worst_point;
        int  measured;
        real expected;
        real error;
        real worst_error;
        real frame_ns;

        frame_ns    = 0.0;
        points      = 1;
        counted     = 0;
        worst_error = 0.0;
        worst_point = 0;
        for (int point = 0; point < points; point++) begin
            reset_and_start(CTRL_START);
            @(posedge clk_out);
            ref_shift_ns = point * PHASE_STEP_NS;
            for (int decision = 0; decision < SWEEP_DECISIONS; decision++) begin
                next_count(measured, expected);
                error = measured - expected;
                if (error < 0.0) error = -error;
                counted++;
                if (error > worst_error) begin
                    worst_error = error;
                    worst_point = point;
                end

                // Sweep a frame of the first trial code
                if (point == 0 && decision == 0) begin
                    frame_ns = 8.0 * last_period;
                    points   = int'(frame_ns / PHASE_STEP_NS) + 1;
                end
            end
        end
        $display("count: %0d counts at %0d start phases over %.2f ns, worst error %.2f at %.2f ns",
                 counted, points, frame_ns, worst_error, worst_point * PHASE_STEP_NS);
        check(worst_error < 1.0, "count.within_one",
              $sformatf("count %.2f off at start phase %.2f ns", worst_error,
                        worst_point * PHASE_STEP_NS));
    endtask

    // Handover to both neighbours in lock
    task automatic case_handover;
        int   taken;
        int   direction;
        int   handovers;
        int   lol_cycles;
        int   unlocked;
        logic [3:0] start_coarse;

        cold_lock("handover", taken);
        if (taken < 0)
            return;
        check_held("handover.before", 16, 1'b1);

        // Ramp the reference towards the nearer end of the fine range that has a
        // coarse code beyond it, then back.
        // The ramp stands in for a slow drift of the line, which the model has no
        // input for, and it may leave the 75 to 100 MHz range of the reference.
        direction = (coarse == 4'd0) ? 1 : (coarse == 4'd14) ? -1 : (fine >= 8'd128) ? 1 : -1;
        for (int leg = 0; leg < 2; leg++) begin
            int pulses_before;
            pulses_before = short_pulses;
            start_coarse = coarse;
            handovers    = 0;
            lol_cycles   = 0;
            unlocked     = 0;
            edge_start();
            for (int cycle = 0; cycle < RAMP_CYCLES && handovers == 0; cycle++) begin
                @(negedge ref_in);
                ref_period_ns = ref_period_ns + direction * RAMP_STEP_NS;
                if (coarse != start_coarse) handovers++;
                if (lol !== 1'b0) lol_cycles++;
                if (lock !== 1'b1) unlocked++;
                edge_sample();
            end
            $display("handover: leg %0d reached coarse %0d at %.3f ns", leg, coarse, ref_period_ns);
            check(handovers > 0, $sformatf("handover.leg%0d.coarse_step", leg),
                  $sformatf("coarse stayed %0d over the ramp", start_coarse));
            check(coarse == start_coarse + direction, $sformatf("handover.leg%0d.neighbour", leg),
                  $sformatf("coarse went from %0d to %0d", start_coarse, coarse));
            check(lol_cycles == 0, $sformatf("handover.leg%0d.lol_low", leg),
                  $sformatf("lol high in %0d cycles", lol_cycles));
            check(unlocked == 0, $sformatf("handover.leg%0d.lock_held", leg),
                  $sformatf("lock low in %0d cycles", unlocked));
            edge_check($sformatf("handover.leg%0d", leg));
            check_held($sformatf("handover.leg%0d.after", leg), 32, 1'b1);
            check(short_pulses == pulses_before, $sformatf("handover.leg%0d.no_short_pulse", leg),
                  $sformatf("%0d clk_out pulses under 40%% of the period", short_pulses - pulses_before));
            if (lock !== 1'b1)
                return;
            direction = -direction;
        end
    endtask

    // First windows withheld after the search: the logic must retry with new
    // codes and reach lock, or raise cal_fail with the window as its cause
    task automatic case_first_window(input int withheld);
        int         taken;
        int         held;
        int         lock_cycles;
        logic [7:0] cause;

        withhold = 1'b1;
        reset_and_start(CTRL_START);
        while (restarts == 0)
            @(negedge ref_in);
        withhold    = 1'b0;
        held        = 0;
        taken       = -1;
        lock_cycles = 0;
        for (int cycle = 1; cycle <= RETRY_LIMIT_CYCLES && taken < 0; cycle++) begin
            @(negedge ref_in);
            if (held < withheld && retries > held) begin
                held = retries;
                if (held >= withheld)
                    release dut.logic_core.inj_en_q;
            end
            if (lock === 1'b1 || cal_fail === 1'b1)
                taken = cycle;
        end
        release dut.logic_core.inj_en_q;
        $display("first_window: %0d withheld, %0d retries, %0d restarts, %s after %0d cycles",
                 withheld, retries, restarts, lock === 1'b1 ? "lock" : cal_fail === 1'b1 ? "cal_fail" : "nothing",
                 taken);
        for (int i = 0; i < restarts && i < RESTARTS_MAX; i++)
            $display("first_window: restart %0d at (%0d, %0d)", i, restart_code[i][11:8], restart_code[i][7:0]);
        check(taken > 0, "first_window.bounded",
              $sformatf("neither lock nor cal_fail within %0d cycles of the search", RETRY_LIMIT_CYCLES));
        check(repeated_restarts() == 0, "first_window.never_repeated",
              $sformatf("%0d restarts repeat an earlier code", repeated_restarts()));
        if (withheld <= 4) begin
            check(lock === 1'b1 && cal_fail === 1'b0, "first_window.locked", "no lock after the retries");
            check(retries == withheld, "first_window.retries",
                  $sformatf("%0d retries for %0d withheld windows", retries, withheld));
            if (lock === 1'b1)
                check_held("first_window", HELD_CYCLES, 1'b0);
        end else begin
            repeat (LOCK_WINDOW) begin
                @(negedge ref_in);
                if (lock !== 1'b0) lock_cycles++;
            end
            read_register(CAUSE, cause);
            check(cal_fail === 1'b1 && lock_cycles == 0, "first_window.cal_fail",
                  $sformatf("cal_fail %b, lock high in %0d cycles", cal_fail, lock_cycles));
            check(status[2] == 1'b1 && cause == CAUSE_WINDOW, "first_window.cause",
                  $sformatf("STATUS.cal_fail %b, CAUSE %0d", status[2], cause));
        end
    endtask

    // Reference outage, flags and relock
    int lock_rises = 0;

    always @(posedge lock)
        lock_rises++;

    task automatic outage_checks(input string label, input real return_ns);
        int   taken;
        int   rises_before;
        int   pulses_before;
        int   limit;
        logic [7:0] control;

        // Sample the flags just before the reference returns
        rises_before  = lock_rises;
        pulses_before = short_pulses;
        #(return_ns - 0.5);
        check(lol === 1'b1, {label, ".lol_during"}, "lol low during the outage");
        check(lock === 1'b0, {label, ".lock_cleared"}, "lock high during the outage");

        // Take lock only once a lock window of decisions has passed
        @(posedge ref_in);
        limit = REF_LOST_CYCLES + RELOCK_CYCLES;
        taken = -1;
        for (int cycle = 1; cycle <= limit && taken < 0; cycle++) begin
            @(negedge ref_in);
            if (lock === 1'b1 && cycle >= LOCK_WINDOW)
                taken = cycle;
        end
        check(taken > 0, {label, ".relock"},
              $sformatf("no lock within %0d cycles of the reference's return", limit));
        check(lock_rises - rises_before <= 1, {label, ".lock_earned"},
              $sformatf("lock rose %0d times from the outage to relock", lock_rises - rises_before));
        check(short_pulses == pulses_before, {label, ".no_short_pulse"},
              $sformatf("%0d clk_out pulses under 40%% of the period", short_pulses - pulses_before));
        if (taken < 0)
            return;
        $display("%s: relock %0d cycles after the reference returned", label, taken);
        check(lol === 1'b1, {label, ".lol_sticky"}, "lol cleared itself");

        // Clear lol and hold lock
        write_register(CTRL, CTRL_START | CTRL_CLEAR_LOL);
        cycles(2);
        check(lol === 1'b0, {label, ".lol_cleared"}, "lol stayed high after clear_lol");
        read_register(CTRL, control);
        check(control == CTRL_START, {label, ".clear_reads_zero"},
              $sformatf("CTRL reads %02h", control));
        check_held({label, ".after"}, HELD_CYCLES, 1'b1);
    endtask

    task automatic case_reference_drop(input int count);
        int taken;

        cold_lock("drop", taken);
        if (taken < 0)
            return;
        check_held("drop.before", 16, 1'b1);
        @(negedge ref_in);
        drop_edges = count;
        outage_checks("drop", ref_period_ns / 2.0 + count * ref_period_ns);
    endtask

    task automatic case_reference_stuck(input logic level);
        int taken;

        cold_lock("stuck", taken);
        if (taken < 0)
            return;
        check_held("stuck.before", 16, 1'b1);
        @(posedge ref_in);
        stuck_level = level;
        stuck_ns    = STUCK_NS;
        outage_checks("stuck", 1.5 * ref_period_ns + STUCK_NS);
    endtask

    // A new lock window written in TRACK, then a reference step that costs lock
    // without leaving TRACK: lock must set again at the new window
    task automatic case_lockcfg_track(input logic [7:0] config_value);
        int         taken;
        int         lost_cycle;
        logic [7:0] value;

        cold_lock("lockcfg", taken);
        if (taken < 0)
            return;
        check_held("lockcfg.before", 16, 1'b1);
        write_register(LOCKCFG, config_value);
        read_register(LOCKCFG, value);
        check(value == config_value, "lockcfg.reads_back",
              $sformatf("wrote %02h, read %02h", config_value, value));

        // Step the reference by about six fine steps of the line
        ref_period_ns = (1.0 + LOCKCFG_STEP) * ref_period_ns;
        lost_cycle = -1;
        for (int cycle = 1; cycle <= LOCKCFG_CYCLES && lost_cycle < 0; cycle++) begin
            @(negedge ref_in);
            if (lock !== 1'b1)
                lost_cycle = cycle;
        end
        check(lost_cycle > 0, "lockcfg.lock_lost",
              $sformatf("lock held through the %.1f%% step", 100.0 * LOCKCFG_STEP));
        check(status[7:5] == STATE_TRACK, "lockcfg.track",
              $sformatf("state %0d after the step", status[7:5]));
        wait_for_lock(LOCKCFG_CYCLES, taken);
        check(taken > 0, "lockcfg.relock",
              $sformatf("no lock within %0d cycles of losing it with window %0d", LOCKCFG_CYCLES,
                        config_value[3:0]));
        if (taken < 0)
            return;
        $display("lockcfg: window %0d, lock lost %0d cycles after the step and set again %0d cycles later",
                 config_value[3:0], lost_cycle, taken);
        check(lol === 1'b1, "lockcfg.lol_set", "lol low after lock was lost");
        write_register(CTRL, CTRL_START | CTRL_CLEAR_LOL);
        check_held("lockcfg.after", 32, 1'b1);
    endtask

    // Relock after standby with the stored codes four fine steps on either side
    task automatic case_relock_side(input int side);
        int taken;
        int pulses_before;

        cold_lock("relock", taken);
        if (taken < 0)
            return;
        check_held("relock.before", 16, 1'b1);
        stby = 1'b1;
        cycles(20);
        ref_period_ns = (1.0 + side * RELOCK_STEP) * ref_period_ns;
        cycles(10);
        pulses_before = short_pulses;
        @(posedge ref_in);
        stby = 1'b0;
        wait_for_lock(RELOCK_CYCLES, taken);
        check(taken > 0, "relock.cycles",
              $sformatf("no lock within %0d cycles of wake with the reference %s", RELOCK_CYCLES,
                        side > 0 ? "slower" : "faster"));
        check(short_pulses == pulses_before, "relock.no_short_pulse",
              $sformatf("%0d clk_out pulses under 40%% of the period", short_pulses - pulses_before));
        if (taken < 0)
            return;
        $display("relock: %0d cycles from wake", taken);
        check_held("relock.after", 32, 1'b1);
    endtask

    // Standby entered across a reference cycle
    task automatic case_standby_sweep;
        int   taken;
        int   moved;
        int   slow_relocks;
        int   worst_relock;
        logic [3:0] held_coarse;
        logic [7:0] held_fine;
        logic [2:0] standby_state;
        int   pulses_before;

        cold_lock("standby", taken);
        if (taken < 0)
            return;
        check_held("standby.before", 16, 1'b1);
        moved        = 0;
        slow_relocks = 0;
        worst_relock = 0;
        pulses_before = short_pulses;
        for (int point = 0; point < STANDBY_POINTS; point++) begin
            @(posedge ref_in);
            #(point * ref_period_ns / STANDBY_POINTS);
            stby = 1'b1;

            // Take the codes once standby has frozen the integrator
            cycles(4);
            standby_state = status[7:5];
            held_coarse   = coarse;
            held_fine     = fine;
            repeat (8) begin
                @(negedge ref_in);
                if (coarse !== held_coarse || fine !== held_fine) moved++;
            end
            stby = 1'b0;
            wait_for_lock(RELOCK_CYCLES, taken);
            if (taken < 0) begin
                slow_relocks++;
                wait_for_lock(COLD_LOCK_CYCLES, taken);
            end
            if (taken > worst_relock) worst_relock = taken;
            if (point == 0)
                check(standby_state == STATE_STANDBY, "standby.state",
                      $sformatf("state %0d in standby", standby_state));
            cycles(24);
        end
        $display("standby: %0d points, slowest relock %0d cycles", STANDBY_POINTS, worst_relock);
        check(short_pulses == pulses_before, "standby.no_short_pulse",
              $sformatf("%0d clk_out pulses under 40%% of the period", short_pulses - pulses_before));
        check(moved == 0, "standby.codes_kept",
              $sformatf("codes moved in %0d standby cycles", moved));
        check(slow_relocks == 0, "standby.relock",
              $sformatf("%0d of %0d wakes took over %0d cycles to lock", slow_relocks,
                        STANDBY_POINTS, RELOCK_CYCLES));
        check_held("standby.after", HELD_CYCLES, 1'b1);
    endtask

    // Lock must never set while the reference does not close the window
    task automatic case_injection_withheld;
        int lock_cycles;

        // Hold the injection enable low at its flop, so the ring runs free. Icarus
        // refuses a force on the enable's net, which a port drives.
        force dut.logic_core.inj_en_q = 1'b0;
        reset_and_start(CTRL_START);
        lock_cycles = 0;
        repeat (WITHHELD_CYCLES) begin
            @(negedge ref_in);
            if (lock !== 1'b0) lock_cycles++;
        end
        check(lock_cycles == 0, "withheld.no_lock",
              $sformatf("lock high in %0d of %0d cycles", lock_cycles, WITHHELD_CYCLES));
    endtask

    // Refused register writes
    logic [5:0][7:0] snapshot;

    task automatic take_snapshot;
        logic [7:0] value;

        for (int address = 0; address < 6; address++) begin
            read_register(4'(address), value);
            snapshot[address] = value;
        end
    endtask

    task automatic refused_write(input string label, input logic [3:0] address,
                                 input logic [7:0] data, input bit running);
        logic [5:0][7:0] after;
        logic [7:0] value;
        int changed;

        take_snapshot();
        write_register(address, data);
        changed = 0;
        for (int index = 0; index < 6; index++) begin
            read_register(4'(index), value);
            after[index] = value;
            if (index == STATUS)
                continue;
            if (running && (index == COARSE || index == FINE))
                continue;
            if (after[index] != snapshot[index]) begin
                changed++;
                $display("%s: register %0d went from %02h to %02h", label, index,
                         snapshot[index], after[index]);
            end
        end
        check(after[STATUS][4] == 1'b1, {label, ".flagged"}, "STATUS.refused is low");
        check(changed == 0, {label, ".unchanged"},
              $sformatf("%0d registers changed", changed));
        check((after[STATUS] & 8'hEF) == (snapshot[STATUS] & 8'hEF), {label, ".status"},
              $sformatf("STATUS went from %02h to %02h", snapshot[STATUS], after[STATUS]));
    endtask

    // Accept a write: CTRL and LOCKCFG read back, and COARSE, FINE and K
    // read the codes in use, which a stored code must not move
    task automatic accepted_write(input string label, input logic [3:0] address,
                                  input logic [7:0] data);
        logic [7:0] value;
        logic [7:0] state;
        logic [7:0] in_use;

        take_snapshot();
        write_register(address, data);
        read_register(address, value);
        read_register(STATUS, state);
        in_use = snapshot[address];
        if (address == CTRL || address == LOCKCFG)
            check(value == data, {label, ".reads_back"},
                  $sformatf("wrote %02h, read %02h", data, value));
        else
            check(value == in_use, {label, ".code_in_use_kept"},
                  $sformatf("code in use went from %02h to %02h", in_use, value));
        check(state[4] == 1'b0, {label, ".not_flagged"}, "STATUS.refused is high");
    endtask

    task automatic refusals(input string prefix, input bit running);
        logic [7:0] value;
        int nonzero;

        refused_write({prefix, ".ctrl_bit6"}, CTRL, CTRL_START | 8'h40, running);
        refused_write({prefix, ".ctrl_bit7"}, CTRL, CTRL_START | 8'h80, running);
        refused_write({prefix, ".coarse_15"}, COARSE, 8'd15, running);
        refused_write({prefix, ".coarse_255"}, COARSE, 8'd255, running);
        refused_write({prefix, ".k_15"}, K, 8'd15, running);
        refused_write({prefix, ".k_241"}, K, 8'd241, running);
        refused_write({prefix, ".k_0"}, K, 8'd0, running);
        refused_write({prefix, ".window_3"}, LOCKCFG, 8'h23, running);
        refused_write({prefix, ".window_0"}, LOCKCFG, 8'h20, running);
        refused_write({prefix, ".changes_0"}, LOCKCFG, 8'h08, running);
        refused_write({prefix, ".changes_9"}, LOCKCFG, 8'h98, running);
        refused_write({prefix, ".cause"}, CAUSE, 8'h00, running);
        for (int address = 7; address < 16; address++)
            refused_write($sformatf("%s.unused_%0d", prefix, address), 4'(address), 8'hFF, running);

        // Read zero from unused addresses
        nonzero = 0;
        for (int address = 7; address < 16; address++) begin
            read_register(4'(address), value);
            if (value != 8'd0) nonzero++;
        end
        check(nonzero == 0, {prefix, ".unused_reads_zero"},
              $sformatf("%0d unused addresses read other than 0", nonzero));
        read_register(CAUSE, value);
        check(value == 8'd0, {prefix, ".cause_zero"}, $sformatf("CAUSE reads %0d without cal_fail", value));
    endtask

    task automatic case_register_refusal;
        logic [7:0] value;
        int taken;

        // Refuse writes while the loop is idle
        rst_n = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        cycles(4);
        refusals("idle", 1'b0);

        // Refuse manual codes faster than (0, 8), from either register
        accepted_write("idle.coarse_0", COARSE, 8'd0);
        refused_write("idle.fine_7_at_coarse_0", FINE, 8'd7, 1'b0);
        accepted_write("idle.fine_8_at_coarse_0", FINE, 8'd8);
        accepted_write("idle.coarse_1", COARSE, 8'd1);
        accepted_write("idle.fine_0_at_coarse_1", FINE, 8'd0);
        refused_write("idle.coarse_0_at_fine_0", COARSE, 8'd0, 1'b0);
        accepted_write("idle.coarse_14", COARSE, 8'd14);
        accepted_write("idle.fine_255", FINE, 8'd255);
        accepted_write("idle.k_16", K, 8'd16);
        accepted_write("idle.k_240", K, 8'd240);
        accepted_write("idle.lockcfg_low", LOCKCFG, 8'h14);
        accepted_write("idle.lockcfg_high", LOCKCFG, 8'h8F);
        accepted_write("idle.lockcfg_reset", LOCKCFG, 8'h28);
        accepted_write("idle.ctrl_f3", CTRL, 8'h18);
        accepted_write("idle.ctrl_reset", CTRL, CTRL_F2);

        // Refuse writes in lock without disturbing it
        cold_lock("registers", taken);
        if (taken < 0)
            return;
        check_held("registers.before", 16, 1'b1);
        refusals("locked", 1'b1);
        check_held("registers.after", 32, 1'b1);
    endtask

    // Check the clk_out measurements on frames of known periods, with the IP
    // held in reset and clk_out forced
    logic test_clock = 1'b0;

    task automatic drive_frames(input int odd_index, input real odd_ns, input real high_ns,
                                input int frames);
        real own_ns;
        real period_ns;

        own_ns = (ref_period_ns - odd_ns) / 7.0;
        @(posedge ref_in);
        #0.5;
        repeat (frames)
            for (int i = 0; i < 8; i++) begin
                period_ns = (i == odd_index) ? odd_ns : own_ns;
                test_clock = 1'b1;
                #((i == odd_index && high_ns > 0.0) ? high_ns : period_ns / 2.0);
                test_clock = 1'b0;
                #((i == odd_index && high_ns > 0.0) ? period_ns - high_ns : period_ns / 2.0);
            end
    endtask

    task automatic case_measure_selftest;
        int pulses_before;

        force clk_out = test_clock;

        // Take the eighth-edge error from a late and an early closing period
        drive_frames(7, 1.320, 0.0, 3);
        check(edge_error_valid && magnitude(edge_error_ps - 80.0) < 0.5, "selftest.late_last",
              $sformatf("eighth-edge error %.2f ps for +80 ps", edge_error_ps));
        drive_frames(0, 1.320, 0.0, 3);
        check(edge_error_valid && magnitude(edge_error_ps - 80.0) < 0.5, "selftest.late_first",
              $sformatf("eighth-edge error %.2f ps for +80 ps", edge_error_ps));
        drive_frames(3, 1.180, 0.0, 3);
        check(edge_error_valid && magnitude(edge_error_ps + 80.0) < 0.5, "selftest.early_middle",
              $sformatf("eighth-edge error %.2f ps for -80 ps", edge_error_ps));

        // Count a 0.3 ns high pulse and pass one of 0.55 ns
        pulses_before = short_pulses;
        drive_frames(2, 1.180, 0.55, 2);
        check(short_pulses == pulses_before, "selftest.pulse_kept",
              $sformatf("%0d pulses of 0.55 ns counted as short", short_pulses - pulses_before));
        drive_frames(2, 1.180, 0.3, 1);
        check(short_pulses == pulses_before + 1, "selftest.pulse_short",
              $sformatf("%0d pulses counted for one of 0.3 ns", short_pulses - pulses_before));
        release clk_out;
    endtask

    // Run the case named by the plusargs
    initial begin
        string scenario;
        real   ref_mhz;
        int    count;

        if (!$value$plusargs("case=%s", scenario))
            $fatal(1, "tb_logic: no +case given");
        if (!$value$plusargs("ref_mhz=%f", ref_mhz) || ref_mhz < 10.0 || ref_mhz > 200.0)
            $fatal(1, "tb_logic: +ref_mhz is missing or outside 10 to 200");
        ref_period_ns = 1000.0 / ref_mhz;
        $display("tb_logic: case %s, reference %.3f MHz", scenario, ref_mhz);

        if (scenario == "cold_lock")
            case_cold_lock();
        else if (scenario == "calibration_failure") begin
            if (!$value$plusargs("cause=%d", count) || count < 1 || count > 3)
                $fatal(1, "tb_logic: +cause must be 1 to 3");
            case_calibration_failure(8'(count));
        end else if (scenario == "first_window") begin
            if (!$value$plusargs("withheld=%d", count) || count < 1)
                $fatal(1, "tb_logic: +withheld must be 1 or more");
            case_first_window(count);
        end
        else if (scenario == "wake_period_error")
            case_wake_period_error();
        else if (scenario == "count_start_phase")
            case_count_start_phase();
        else if (scenario == "handover")
            case_handover();
        else if (scenario == "reference_drop") begin
            if (!$value$plusargs("drop=%d", count) || count < 1 || count > 3)
                $fatal(1, "tb_logic: +drop must be 1 to 3");
            case_reference_drop(count);
        end else if (scenario == "reference_stuck") begin
            if (!$value$plusargs("stuck=%d", count) || count < 0 || count > 1)
                $fatal(1, "tb_logic: +stuck must be 0 or 1");
            case_reference_stuck(1'(count));
        end else if (scenario == "standby_sweep")
            case_standby_sweep();
        else if (scenario == "injection_withheld")
            case_injection_withheld();
        else if (scenario == "register_refusal")
            case_register_refusal();
        else if (scenario == "lockcfg_track") begin
            if (!$value$plusargs("lockcfg=%d", count) || count < 0 || count > 255)
                $fatal(1, "tb_logic: +lockcfg must be 0 to 255");
            case_lockcfg_track(8'(count));
        end else if (scenario == "relock_side") begin
            if (!$value$plusargs("side=%d", count) || (count != 1 && count != -1))
                $fatal(1, "tb_logic: +side must be 1 or -1");
            case_relock_side(count);
        end
        else if (scenario == "measure_selftest")
            case_measure_selftest();
        else
            $fatal(1, "tb_logic: no case is named %s", scenario);

        $display("done checks %0d failed %0d", checks, failed);
        $finish;
    end

endmodule
