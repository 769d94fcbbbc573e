// Sequencer bench around a ring stub
`timescale 1ns/1ps

module tb_sequence;

    localparam real REF_PERIOD = 10.0;

    localparam logic [3:0] CTRL    = 4'd0;
    localparam logic [3:0] STATUS  = 4'd1;
    localparam logic [3:0] COARSE  = 4'd2;
    localparam logic [3:0] FINE    = 4'd3;
    localparam logic [3:0] K       = 4'd4;

    localparam logic [7:0] RUN        = 8'h01;
    localparam logic [7:0] MANUAL     = 8'h02;
    localparam logic [7:0] HOLD       = 8'h04;
    localparam logic [7:0] F2         = 8'h10;
    localparam logic [7:0] CLEAR_LOL  = 8'h20;

    localparam int OPEN = 0, SAR = 1, INJECT = 2, LEARN = 3, TRACK = 4, STANDBY = 5, REF_LOST = 6;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        stby = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'd0;
    logic        early = 1'b0;
    logic        injected;
    logic        ring_clk;
    logic        div_clk;
    logic [3:0]  q;
    real         ring_period = REF_PERIOD / 8.0;
    bit          reference_closes = 1'b1;
    bit          reference_on = 1'b1;
    bit          dither = 1'b0;
    bit          drift = 1'b0;
    bit          line_on = 1'b0;
    bit          slow_ring = 1'b0;

    // Open-ring period as a line of the code, 0.7172 + 0.080 c + 0.00132 f ns, which puts
    // 800 MHz at (6, 40) with K near 61
    localparam real LINE_OFFSET = 0.7172;
    localparam real LINE_STEP   = 0.080;
    localparam real LINE_LSB    = 0.00132;
    localparam real TARGET      = 1.25;

    // Judge an end code of the search: the first own edge within T/8 of the
    // reference edge, with one LSB of rounding
    function automatic bit on_fast_side(input int c, input int f);
        real early;
        early = 8.0 * (TARGET - (LINE_OFFSET + LINE_STEP * c + LINE_LSB * f));
        return early >= -TARGET / 8.0 - 8.0 * LINE_LSB && early <= TARGET / 8.0 + 8.0 * LINE_LSB;
    endfunction

    logic [7:0]  reg_rdata;
    logic        core_rst_n;
    logic        run_req;
    logic        inj_en;
    logic        req;
    logic [15:0] s;
    logic [15:0] t;
    logic [29:0] f;
    logic        lock;
    logic        lol;
    logic        cal_fail;
    logic [3:0]  coarse;
    logic [7:0]  fine;

    int failures = 0;
    logic [7:0] seen = '0;
    logic [15:0] coarse_seen = '0;
    int          mixed_cycles = 0;
    int checks = 0;
    int cycle = 0;
    int decisions = 0;

    aramdll_logic dut (.*);

    ring_stub ring (
        .ref_clk          (ref_clk),
        .core_rst_n       (core_rst_n),
        .run_req          (run_req),
        .inj_en           (inj_en),
        .period           (ring_period),
        .reference_closes (reference_closes),
        .ring_clk         (ring_clk),
        .div_clk          (div_clk),
        .q                (q),
        .injected         (injected)
    );

    // Injection holds the stub at eight times the reference
    always @(coarse, fine, inj_en, line_on, slow_ring)
        ring_period = slow_ring ? REF_PERIOD
                    : (line_on && !inj_en) ? LINE_OFFSET + LINE_STEP * coarse + LINE_LSB * fine
                    : REF_PERIOD / 8.0;

    // Reference that can be stopped
    always #(REF_PERIOD / 2.0) if (reference_on) ref_clk = ~ref_clk; else ref_clk = 1'b0;

    always @(posedge ref_clk) begin
        cycle++;
        if (dut.decide)
            decisions++;
    end

    // Dither the detector two high, two low, once enabled
    always @(posedge ref_clk)
        if (drift)
            early <= #0.5 (cycle % 4) != 3;
        else if (dither)
            early <= #0.5 (cycle % 4) < 2;

    // Print every state change
    always @(coarse)
        coarse_seen[coarse] = 1'b1;

    // Count the cycles of LEARN in which the requested code runs in turn at two
    // coarse codes, as a mixed trial does
    logic [3:0] coarse_last = '0;

    always @(posedge ref_clk) begin
        if (dut.state == LEARN && dut.mix_on && !dut.mix_ramping && coarse != coarse_last)
            mixed_cycles++;
        coarse_last <= coarse;
    end

    always @(dut.state) begin
        seen[dut.state] = 1'b1;
        $display("tb_sequence: %0d ns, cycle %0d, state %0d", $time, cycle, dut.state);
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (condition)
            $display("PASS %s", what);
        else begin
            failures++;
            $display("FAIL %s (at %0d ns, state %0d, coarse %0d, fine %0d, lock %b, lol %b)",
                     what, $time, dut.state, coarse, fine, lock, lol);
        end
    endtask

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we    = 1'b0;
        reg_addr  = STATUS;
    endtask

    task automatic wait_state(input int state, input int limit, output int waited);
        waited = 0;
        while (int'(dut.state) != state && waited < limit) begin
            @(posedge ref_clk);
            #0.1;
            waited++;
        end
        #1;
    endtask

    task automatic wait_lock(input int limit, output int waited);
        waited = 0;
        while (!lock && waited < limit) begin
            @(posedge ref_clk);
            waited++;
        end
        #1;
    endtask

    initial begin
        int waited;
        int run_cycle;
        int inj_cycle;
        logic [3:0] coarse_before;
        logic [7:0] fine_before;
        int lost_time;
        int k_start;
        int stby_cycle;

        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        #1;
        check(dut.state == OPEN && !core_rst_n && !run_req && !inj_en && !req, "after reset the logic waits in OPEN with the core reset");

        // Manual start
        $display("RUN  manual start");
        write_register(COARSE, 8'd6);
        write_register(FINE, 8'd90);
        write_register(CTRL, RUN | MANUAL | F2);
        // The ring first runs open until the stored codes have loaded
        @(posedge run_req);
        check(!ref_clk && !inj_en, "run_req rises for the open run with inj_en low");
        check(req && coarse == 6 && fine == 90, "the stored codes are requested in the open run");
        @(negedge run_req);
        check(!inj_en, "the open run stops before injection is enabled");
        fork
            begin
                @(posedge inj_en) inj_cycle = cycle;
            end
            begin
                @(posedge run_req) run_cycle = cycle;
                check(!ref_clk, "run_req rises while the reference is low");
            end
        join
        check(inj_cycle < run_cycle, "inj_en rises before run_req");
        wait_state(TRACK, 8, waited);
        check(dut.state == TRACK && waited <= 2, "TRACK follows the ring start");
        check(coarse == 6 && fine == 90 && core_rst_n && req, "the manual codes are in use");
        dither = 1'b1;
        wait_lock(40, waited);
        check(lock, $sformatf("lock sets with the detector dithering (%0d cycles)", waited));
        check(!lol && !cal_fail, "no loss of lock and no calibration failure");

        // Hold freezes the integrator
        write_register(CTRL, RUN | MANUAL | F2 | HOLD);
        fine_before = fine;
        dither = 1'b0;
        early  = 1'b1;
        repeat (10) @(posedge ref_clk);
        #1;
        check(fine == fine_before, "hold freezes the fine code");
        write_register(CTRL, RUN | MANUAL | F2);
        dither = 1'b1;
        wait_lock(40, waited);

        // Standby keeps every code and stops the ring
        $display("RUN  standby");
        coarse_before = coarse;
        fine_before   = fine;
        @(negedge ref_clk) stby = 1'b1;
        wait_state(STANDBY, 4, waited);
        check(dut.state == STANDBY && waited <= 3, $sformatf("STANDBY within 3 edges of stby (%0d)", waited));
        check(!lock, "lock clears in standby");
        @(negedge ref_clk);
        #0.1;
        check(!run_req, "run_req is low in standby");
        repeat (20) @(posedge ref_clk);
        #1;
        check(coarse == coarse_before && fine == fine_before, "standby keeps the codes");
        check(inj_en && !run_req && core_rst_n, "the window is armed while the ring waits");

        // Wake restarts on a reference edge and earns lock again
        $display("RUN  wake");
        @(negedge ref_clk) stby = 1'b0;
        waited     = cycle;
        stby_cycle = cycle;
        @(posedge run_req);
        check(cycle - waited <= 2, $sformatf("run_req rises within 2 edges of stby falling (%0d)", cycle - waited));
        decisions = 0;
        wait_state(TRACK, 4, waited);
        @(posedge ref_clk);
        #1;
        check(decisions == 0, $sformatf("the decision from the stopped ring does not count (%0d)", decisions));
        @(posedge ref_clk);
        #1;
        check(decisions == 0, $sformatf("the restart frame's decision does not count (%0d)", decisions));
        @(posedge ref_clk);
        #1;
        check(decisions == 1, $sformatf("the first whole frame at the kept codes counts (%0d)", decisions));
        wait_lock(40, waited);
        check(lock, $sformatf("lock sets again %0d edges after stby fell", cycle - stby_cycle));

        // Lost reference: injection off, lol set and lock cleared at once
        $display("RUN  lost reference");
        @(negedge ref_clk);
        reference_on     = 1'b0;
        reference_closes = 1'b0;
        lost_time = $time;
        wait (lol === 1'b1 || $time - lost_time > 200);
        check(lol && !lock && !inj_en, $sformatf("lol set, lock and inj_en cleared %0d ns after the last edge",
                                                 $time - lost_time));
        check(($time - lost_time) < 8 * REF_PERIOD, "the watchdog acts within 8 reference periods");
        #1000;
        check(lol && !lock && !inj_en && dut.state == TRACK, "the flags hold during the outage");
        reference_on     = 1'b1;
        reference_closes = 1'b1;
        wait_state(REF_LOST, 4, waited);
        check(dut.state == REF_LOST, "REF_LOST once the reference is back");
        wait_state(TRACK, 16, waited);
        check(dut.state == TRACK && waited >= 8, $sformatf("restart after 8 cycles of reference (%0d)", waited));
        wait_lock(40, waited);
        check(lock && lol, "lock sets again and lol stays set");
        write_register(CTRL, RUN | MANUAL | F2 | CLEAR_LOL);
        @(posedge ref_clk);
        #1;
        check(!lol, "a write of clear_lol clears lol");

        // A wake with stale codes times out and goes back to the search
        $display("RUN  stale codes");
        @(negedge ref_clk) stby = 1'b1;
        wait_state(STANDBY, 4, waited);
        repeat (5) @(posedge ref_clk);
        reference_closes = 1'b0;
        seen = '0;
        @(negedge ref_clk) stby = 1'b0;
        wait_state(SAR, 20, waited);
        check(seen[OPEN] && !seen[REF_LOST], "a restart that misses its window returns to OPEN");
        reference_closes = 1'b1;
        wait_state(SAR, 4, waited);
        check(dut.state == SAR, "the search runs although CTRL.manual is set");

        // Clear run to go back to OPEN
        write_register(CTRL, F2);
        wait_state(OPEN, 4, waited);
        check(dut.state == OPEN && !core_rst_n && !run_req && !req, "clearing run returns to OPEN");

        // A ring too slow at every code fails the search
        $display("RUN  calibration failure");
        slow_ring = 1'b1;
        write_register(CTRL, RUN | F2);
        wait_state(SAR, 4, waited);
        waited = cycle;
        wait (cal_fail === 1'b1 || cycle - waited > 2000);
        #1;
        check(cal_fail, $sformatf("cal_fail set by the search after %0d cycles", cycle - waited));
        repeat (4) @(posedge ref_clk);
        #1;
        check(dut.state == OPEN && !core_rst_n, "the logic parks in OPEN after a failed search");
        write_register(CTRL, F2);
        write_register(CTRL, RUN | F2);
        wait_state(SAR, 4, waited);
        check(dut.state == SAR, "a new run starts the search again");

        // Cold start through the search and LEARN
        $display("RUN  cold start");
        write_register(CTRL, F2);
        wait_state(OPEN, 4, waited);
        slow_ring = 1'b0;
        line_on   = 1'b1;
        dither    = 1'b0;
        early   = 1'b0;
        seen    = '0;
        write_register(CTRL, RUN | F2);
        waited    = cycle;
        run_cycle = cycle;
        wait_state(INJECT, 400, inj_cycle);
        check(dut.state == INJECT && !cal_fail, $sformatf("the search ends after %0d cycles at (%0d, %0d) with K %0d",
                                                          cycle - waited, coarse, fine, dut.k_up_use));
        check(on_fast_side(coarse, fine), "the search ends with the first own edge within T/8");
        check(dut.k_up_use >= 50 && dut.k_up_use <= 72, "the first K is near 61");
        coarse_before = coarse;
        k_start       = dut.k_up_use;
        dither        = 1'b1;
        coarse_seen   = '0;
        mixed_cycles  = 0;
        wait_state(TRACK, 300, waited);
        check(seen[LEARN] && dut.state == TRACK, $sformatf("LEARN ends in TRACK after %0d cycles", waited));
        check(coarse_seen[coarse_before + 1] == (int'(dut.fine_home) >= k_start + 8) && coarse_seen[coarse_before - 1]
              && coarse == coarse_before,
              $sformatf("LEARN tries each neighbour in fine range from fine %0d and returns to coarse %0d",
                        dut.fine_home, coarse));
        check(mixed_cycles >= 8, $sformatf("the trial toward the nearer end alternates two coarse codes for %0d cycles",
                                           mixed_cycles));
        check(dut.k_down_use >= k_start - 4 && dut.k_down_use <= k_start + 4,
              $sformatf("LEARN keeps the downward K at %0d against %0d from the dithered settling",
                        dut.k_down_use, k_start));
        wait_lock(60, waited);
        check(lock, $sformatf("cold lock %0d cycles after run", cycle - run_cycle));

        // Hand over past the top of the fine range
        $display("RUN  handover");
        dither = 1'b0;
        early  = 1'b1;
        fine_before   = fine;
        coarse_before = coarse;
        waited = 0;
        while (coarse == coarse_before && waited < 1200) begin
            @(posedge ref_clk);
            #0.1;
            if (coarse == coarse_before)
                fine_before = fine;
            waited++;
        end
        check(coarse == coarse_before + 1, $sformatf("the code hands over to coarse %0d after %0d cycles", coarse, waited));
        check(int'(fine) >= int'(fine_before) + 1 - int'(dut.k_up_use) - 1 && int'(fine) <= int'(fine_before) + 1 - int'(dut.k_up_use) + 1,
              $sformatf("fine jumps by K from %0d to %0d", fine_before, fine));
        check(lol, "sixteen decisions of one sign set lol");
        k_start = dut.k_up_use;
        dither  = 1'b1;
        wait_lock(60, waited);
        check(lock, "lock sets again after the handover");
        check(dut.relearn == 0 && dut.k_down_back >= 8'd16 && dut.k_down_back <= 8'd240,
              $sformatf("K of the step crossed relearned at the handover (%0d, was %0d)", dut.k_down_back, k_start));

        // A handover made in lock keeps the fraction steps and the flags
        $display("RUN  handover in lock");
        write_register(CTRL, F2);
        wait_state(OPEN, 4, waited);
        line_on = 1'b0;
        write_register(COARSE, 8'd6);
        write_register(FINE, 8'd252);
        write_register(K, 8'd100);
        write_register(CTRL, RUN | MANUAL | F2 | CLEAR_LOL);
        dither = 1'b1;
        wait_lock(60, waited);
        check(lock && !lol, "lock near the top of the fine range");
        drift = 1'b1;
        coarse_before = coarse;
        waited = 0;
        while (coarse == coarse_before && waited < 200) begin
            fine_before = fine;
            @(posedge ref_clk);
            #0.1;
            waited++;
        end
        check(coarse == coarse_before + 1 && int'(fine) >= int'(fine_before) - 100
              && int'(fine) <= int'(fine_before) + 1 - 100,
              $sformatf("the drift hands over in lock from (%0d, %0d) to (%0d, %0d)", coarse_before, fine_before,
                        coarse, fine));
        check(!dut.integrator.acquire, "the handover in lock keeps 2^-F steps");
        check(lock && !lol, "lock and lol are untouched by the handover");
        drift = 1'b0;
        repeat (20) @(posedge ref_clk);
        #0.1;
        check(lock && !lol, "lock holds after the handover");

        // A handover whose window times out falls back to a fine search
        $display("RUN  failed handover");
        write_register(CTRL, F2);
        wait_state(OPEN, 4, waited);
        write_register(COARSE, 8'd6);
        write_register(FINE, 8'd252);
        write_register(K, 8'd100);
        write_register(CTRL, RUN | MANUAL | F2 | CLEAR_LOL);
        dither = 1'b1;
        wait_lock(60, waited);
        line_on = 1'b1;
        drift   = 1'b1;
        coarse_before = coarse;
        waited = 0;
        while (coarse == coarse_before && waited < 200) begin
            @(posedge ref_clk);
            #0.1;
            waited++;
        end
        reference_closes = 1'b0;
        drift            = 1'b0;
        seen             = '0;
        wait_state(SAR, 20, waited);
        check(dut.state == SAR && dut.search.stage == 2'd3, "a handover that times out starts a fine search");
        reference_closes = 1'b1;
        wait_state(TRACK, 300, waited);
        check(dut.state == TRACK && seen[INJECT] && !seen[OPEN] && !seen[LEARN] && !cal_fail,
              $sformatf("the search restarts at (%0d, %0d) and goes straight to TRACK", coarse, fine));
        check(coarse == 6 && on_fast_side(coarse, fine), "the search finds the line's code at coarse 6");
        wait_lock(60, waited);
        check(lock && lol, "lock sets again, and lol records the lost window");

        $display("%0d checks, %0d failed", checks, failures);
        if (failures > 0)
            $fatal(1, "tb_sequence: %0d checks failed", failures);
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #4000000;
        $fatal(1, "tb_sequence: time limit");
    end

endmodule
