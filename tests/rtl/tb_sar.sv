// Code search bench
`timescale 1ns/1ps

module tb_sar;

    localparam real REF_PERIOD  = 10.0;
    localparam real TARGET      = REF_PERIOD / 8.0;
    localparam int  CYCLE_LIMIT   = 400;
    localparam int  CYCLE_BUDGET  = 150;
    localparam int  REPEAT_CYCLES = 55;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        busy;
    logic        done;
    logic        fail;
    logic        fail_fast;
    logic        load_enable;
    logic [3:0]  coarse;
    logic [7:0]  fine;
    logic        k_valid;
    logic [7:0]  k_estimate;
    logic        count_request;
    logic        count_done = 1'b0;
    logic [10:0] count = '0;

    // Ring period in ns as offset + step * coarse + lsb * fine
    real offset = 0.0;
    real step;
    real lsb;
    real edges = 0.0;
    logic [3:0] loaded_coarse = 4'd8;
    logic [7:0] loaded_fine = 8'd128;

    int failures = 0;
    int checks = 0;

    logic       fine_only = 1'b0;
    logic [3:0] start_coarse = 4'd0;
    logic [7:0] start_fine = 8'd0;

    sar_search search (.*, .abort(1'b0), .keep_coarse(1'b0), .running_coarse(start_coarse));

    always #(REF_PERIOD / 2.0) clk = ~clk;

    function automatic real period(input int c, input int f);
        return offset + step * c + lsb * f;
    endfunction

    // Count ring periods at the loaded code; st_retime keeps the old code while req is low
    always @(posedge clk) begin
        if (offset > 0.0)
            edges = edges + REF_PERIOD / period(loaded_coarse, loaded_fine);
        if (load_enable) begin
            loaded_coarse = coarse;
            loaded_fine   = fine;
        end
    end

    // Answer a snapshot three cycles after its request, taken two cycles after
    // it, or later on a slow counter
    int snapshot_delay = 2;

    always @(posedge clk)
        if (count_request)
            fork
                begin
                    logic [10:0] value;
                    repeat (snapshot_delay) @(posedge clk);
                    value = 11'($rtoi(edges));
                    @(negedge clk);
                    count      = value;
                    count_done = 1'b1;
                    @(negedge clk);
                    count_done = 1'b0;
                end
            join_none

    task automatic check(input bit condition, input string what);
        checks++;
        if (condition)
            $display("PASS %s", what);
        else begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // Run one search on a line and judge its end
    task automatic run_case(input string name, input real line_offset, input real line_step, input real line_lsb,
                            input bit must_fail, input bit too_fast = 1'b0);
        int  cycles;
        real early;
        real early_limit;
        real true_k;
        bit  saw_done;
        bit  saw_fail;

        offset = line_offset;
        step   = line_step;
        lsb    = line_lsb;
        true_k = line_step / line_lsb;
        $display("RUN  %s: period %.3f + %.3f c + %.4f f ns", name, offset, step, lsb);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles   = 0;
        saw_done = 1'b0;
        saw_fail = 1'b0;
        while (!saw_done && !saw_fail && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            #1;
            saw_done = done;
            saw_fail = fail;
            cycles++;
        end
        if (must_fail) begin
            check(saw_fail && !saw_done, $sformatf("%s: the search fails after %0d cycles at (%0d, %0d)",
                                           name, cycles, coarse, fine));
            check(fail_fast == too_fast, $sformatf("%s: the failure is flagged as a ring too %s", name,
                                                   too_fast ? "fast" : "slow"));
            return;
        end

        // The first own edge must land within T/8 of the reference edge, with
        // one LSB of rounding: a fine count of 64 periods resolves T/8 at the
        // eighth edge.
        // With the fine range barely a coarse step wide the search ends at the
        // top segment of the code below, which no trial closes, so the bound
        // is that segment.
        early = 8.0 * (TARGET - period(coarse, fine));
        early_limit = (name == "wide fine") ? 8.0 * 32.0 * lsb : TARGET / 8.0 + 8.0 * lsb;
        check(saw_done && early >= -TARGET / 8.0 - 8.0 * lsb - 1e-9 && early <= early_limit + 1e-9,
              $sformatf("%s: (%0d, %0d) after %0d cycles, first own edge %.0f ps early", name, coarse,
                        fine, cycles, early * 1000.0));
        // Four coarse and three fine decisions and one count at an end, and
        // three more fine decisions for each repeat
        if (name != "slow answers")
            check(cycles <= CYCLE_BUDGET + REPEAT_CYCLES * search.repeats,
                  $sformatf("%s: %0d cycles with %0d repeats, within %0d", name, cycles, search.repeats,
                            CYCLE_BUDGET + REPEAT_CYCLES * search.repeats));
        repeat (2) @(posedge clk);
        // Allow one count of error in each count step that the estimate divides,
        // two for the coarse counts over half the cycles
        if (!fine_only && true_k >= 16.0 && true_k <= 240.0 && coarse != 14 && coarse != 0
            && fine > 16 && fine < 240) begin
            real coarse_counts;
            real fine_counts;
            real tolerance;
            coarse_counts = 8.0 * REF_PERIOD * (1.0 / period(coarse, 16) - 1.0 / period(coarse + 1, 16));
            fine_counts   = 8.0 * REF_PERIOD * (1.0 / period(coarse, 16) - 1.0 / period(coarse, 128));
            tolerance     = true_k * (2.0 / coarse_counts + 3.0 / fine_counts) + 1.0;
            // An estimate that could fall past the register range may be dropped
            if (k_valid || true_k + tolerance <= 240.0)
                check(k_valid && $abs(k_estimate - true_k) <= tolerance,
                      $sformatf("%s: K estimate %0d against %.1f, within %.1f", name, k_estimate, true_k, tolerance));
            else
                $display("PASS %s: K estimate dropped, as %.1f may pass 240", name, true_k + tolerance);
        end
    endtask

    initial begin
        repeat (2) @(posedge clk);
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // Target inside the code space
        run_case("middle", 0.230, 0.225, 0.00132, 1'b0);
        run_case("fast line", 0.100, 0.100, 0.00060, 1'b0);
        run_case("slow steps", 0.300, 0.070, 0.00030, 1'b0);

        // Target in coarse 0, past fine 16: the far-end count saves it
        run_case("coarse 0", 1.240, 0.225, 0.00132, 1'b0);

        // Target in coarse 14
        run_case("coarse 14", 0.100, 0.080, 0.00050, 1'b0);

        // Fine range wider than a coarse step, target near its top end
        run_case("wide fine", 0.356, 0.300, 0.00120, 1'b0);

        // Answers later than a coarse count, which doubles its window
        snapshot_delay = 4;
        run_case("slow answers", 0.230, 0.225, 0.00132, 1'b0);
        snapshot_delay = 2;

        // Fine decisions alone at a given coarse code, as after a failed handover
        fine_only    = 1'b1;
        start_coarse = 4'd4;
        run_case("fine only at coarse 4", 0.230, 0.225, 0.00132, 1'b0);
        check(coarse == 4, "the fine-only search keeps coarse 4");
        fine_only = 1'b0;

        // No code reaches the target
        run_case("too slow", 1.300, 0.225, 0.00132, 1'b1);
        run_case("too fast", 0.100, 0.020, 0.00010, 1'b1, 1'b1);

        $display("%0d checks, %0d failed", checks, failures);
        if (failures > 0)
            $fatal(1, "tb_sar: %0d checks failed", failures);
        $finish;
    end

endmodule
