// Integrator and lock bench
`timescale 1ns/1ps

module tb_integrator;

    localparam real REF_PERIOD   = 10.0;
    localparam int  BASE_CODE    = 128;
    localparam int  LOCK_LIMIT   = 24;
    localparam int  HOLD_CYCLES  = 200;
    localparam int  RUN_CYCLES   = LOCK_LIMIT + HOLD_CYCLES + 16;
    localparam int  MAX_MISSES   = 64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       early = 1'b0;
    logic       injected = 1'b1;
    logic [7:0] preset_fine = 8'd128;
    logic [1:0] frac_bits = 2'd2;
    logic [7:0] fine;
    logic       valid;
    logic       lock;

    // Line with one unit of period error per LSB
    real target;
    int  code_first_half;
    int  code_second_half;
    real phase_error;

    // Listed misses
    string miss_names [MAX_MISSES];
    string miss_reasons [MAX_MISSES];
    bit    miss_seen [MAX_MISSES];
    int    miss_count = 0;

    int passed = 0;
    int failed = 0;
    int stale = 0;

    // Load the preset on the first edge after reset, then count every decision
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            valid <= 1'b0;
        else
            valid <= 1'b1;

    bb_integrator integrator (
        .clk              (clk),
        .rst_n            (rst_n),
        .early            (early),
        .decide           (valid),
        .load             (!valid),
        .load_fine        (preset_fine),
        .load_walk        (1'b0),
        .frac_bits        (frac_bits),
        .carry_up_ok      (1'b0),
        .carry_down_ok    (1'b0),
        .carry_keep_steps (1'b0),
        .fine_floor       (8'd0),
        .k_up             (8'd190),
        .k_down           (8'd190),
        .fine             (fine),
        .fine_next        (),
        .acquire          (),
        .sign_change      (),
        .carry_up         (),
        .carry_down       (),
        .pinned           ()
    );

    lock_detect detector (
        .clk         (clk),
        .rst_n       (rst_n),
        .restart     (1'b0),
        .decide      (valid),
        .early       (early),
        .injected    (injected),
        .fine        (fine),
        .window      (4'd8),
        .min_changes (4'd2),
        .pause       (1'b0),
        .pinned      (1'b0),
        .lock        (lock),
        .lost        ()
    );

    always #(REF_PERIOD / 2) clk = ~clk;

    // Decide on the frame that just ended
    // The decision changes just after the edge, so the logic takes it one
    // edge later. A frame that ends exactly on the reference counts as late.
    always @(posedge clk) begin
        phase_error = 4.0 * (code_first_half - target) + 4.0 * (code_second_half - target);
        early <= #0.1 phase_error < 0.0;
        code_first_half = code_second_half;
    end

    // Load the new code at count 4 once req is up
    always @(negedge clk)
        if (valid)
            code_second_half = fine;

    // Read the list of known misses
    task automatic read_misses(input string path);
        int    file;
        string line;
        string name;
        int    position;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "tb_integrator: cannot open known-miss list %s", path);
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%s", name) != 1)
                continue;
            if (miss_count == MAX_MISSES)
                $fatal(1, "tb_integrator: more than %0d listed misses", MAX_MISSES);
            position = name.len();
            while (position < line.len() && (line[position] == " " || line[position] == "\t"))
                position++;
            miss_names[miss_count]   = name;
            miss_reasons[miss_count] = line.substr(position, line.len() - 2);
            miss_seen[miss_count]    = 1'b0;
            miss_count++;
        end
        $fclose(file);
        $display("tb_integrator: %0d listed misses from %s", miss_count, path);
    endtask

    function automatic int find_miss(input string name);
        for (int i = 0; i < miss_count; i++)
            if (miss_names[i] == name)
                return i;
        return -1;
    endfunction

    // Run one case and judge it
    task automatic run_case(input int frac, input real fraction, input int offset);
        string name;
        string direction;
        int    lock_cycle;
        int    drop_cycle;
        int    sign_changes;
        int    fine_min;
        int    fine_max;
        bit    last_early;
        bit    ok;
        string detail;

        direction = offset > 0 ? "plus" : "minus";
        name = $sformatf("f%0d_frac%03d_%s%0d", frac, $rtoi(fraction * 100.0 + 0.5),
                         direction, offset > 0 ? offset : -offset);

        $display("RUN  %s", name);
        restart(frac, fraction, offset);

        // Count cycles from the first edge after release
        lock_cycle   = -1;
        drop_cycle   = -1;
        sign_changes = 0;
        fine_min     = 255;
        fine_max     = 0;
        last_early   = early;
        for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
            @(posedge clk);
            #1;
            if (lock && lock_cycle < 0)
                lock_cycle = cycle;
            if (!lock && lock_cycle >= 0 && drop_cycle < 0)
                drop_cycle = cycle;
            if (lock_cycle >= 0) begin
                if (early != last_early)
                    sign_changes++;
                if (fine < fine_min) fine_min = fine;
                if (fine > fine_max) fine_max = fine;
            end
            last_early = early;
        end

        // Judge lock time and hold
        ok = lock_cycle > 0 && lock_cycle <= LOCK_LIMIT && drop_cycle < 0;
        if (lock_cycle < 0)
            detail = $sformatf("lock never set in %0d cycles", RUN_CYCLES);
        else if (drop_cycle >= 0)
            detail = $sformatf("lock at cycle %0d, dropped at cycle %0d", lock_cycle, drop_cycle);
        else
            detail = $sformatf("lock at cycle %0d, held, fine %0d..%0d, %0d sign changes",
                               lock_cycle, fine_min, fine_max, sign_changes);

        report(name, ok, detail);
    endtask

    // Print the verdict against the list
    task automatic report(input string name, input bit ok, input string detail);
        int listed;

        listed = find_miss(name);
        if (listed >= 0)
            miss_seen[listed] = 1'b1;
        if (ok && listed < 0) begin
            passed++;
            $display("PASS %s: %s", name, detail);
        end else if (ok) begin
            stale++;
            $display("STALE %s: listed as a miss but passes: %s", name, detail);
        end else if (listed >= 0) begin
            $display("MISS %s: %s (listed: %s)", name, detail, miss_reasons[listed]);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // Reset the logic with the line at the preset code
    task automatic restart(input int frac, input real fraction, input int offset);
        target      = BASE_CODE + fraction;
        frac_bits   = 2'(frac);
        preset_fine = 8'(BASE_CODE + offset);
        injected    = 1'b1;
        rst_n       = 1'b0;
        code_first_half  = BASE_CODE + offset;
        code_second_half = BASE_CODE + offset;
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
    endtask

    // Withhold injection, which must never set lock
    task automatic run_no_injection();
        int lock_cycle = -1;

        restart(2, 0.5, 4);
        injected = 1'b0;
        for (int cycle = 1; cycle <= RUN_CYCLES; cycle++) begin
            @(posedge clk);
            #1;
            if (lock && lock_cycle < 0)
                lock_cycle = cycle;
        end
        if (lock_cycle < 0)
            report("no_injection", 1'b1, "lock stayed low");
        else
            report("no_injection", 1'b0, $sformatf("lock set at cycle %0d", lock_cycle));
    endtask

    // Miss one window after lock, which must clear lock at that edge
    task automatic run_missed_window();
        bit locked_before;
        bit cleared;

        restart(2, 0.5, 4);
        repeat (100) @(posedge clk);
        #1 locked_before = lock;
        @(negedge clk) injected = 1'b0;
        @(posedge clk);
        #1 cleared = !lock;
        injected = 1'b1;
        report("missed_window", locked_before && cleared,
               $sformatf("lock %b before the missed window, %b after it", locked_before, !cleared));
    endtask

    // Move the target by 8 LSB after lock, which must clear lock on 16 decisions of one sign
    task automatic run_target_step();
        int  clear_cycle = -1;
        int  run_length = 0;
        int  run_at_clear = 0;
        bit  locked_before;
        bit  last_early;

        restart(2, 0.5, 4);
        repeat (100) @(posedge clk);
        #1 locked_before = lock;
        last_early = early;
        target = target + 8.0;
        for (int cycle = 1; cycle <= 40 && clear_cycle < 0; cycle++) begin
            @(posedge clk);
            #1;
            // The decision taken at this edge is the one driven before it
            if (integrator.last_early == last_early)
                run_length++;
            else
                run_length = 1;
            last_early = integrator.last_early;
            if (!lock) begin
                clear_cycle  = cycle;
                run_at_clear = run_length;
            end
        end
        report("target_step", locked_before && clear_cycle > 0 && run_at_clear == 16,
               $sformatf("lock %b before the step, cleared %0d cycles after it on a run of %0d",
                         locked_before, clear_cycle, run_at_clear));
    endtask

    initial begin
        string path;
        real   fractions [4];

        fractions = '{0.0, 0.25, 0.5, 0.75};
        if (!$value$plusargs("misses=%s", path))
            $fatal(1, "tb_integrator: give the known-miss list with +misses=PATH");
        read_misses(path);

        for (int frac = 0; frac <= 3; frac++)
            foreach (fractions[i]) begin
                run_case(frac, fractions[i], 4);
                run_case(frac, fractions[i], -4);
            end

        // Check the rules that clear or withhold lock
        $display("RUN  lock rules");
        run_no_injection();
        run_missed_window();
        run_target_step();

        // Flag listed names that match no case
        for (int i = 0; i < miss_count; i++)
            if (!miss_seen[i]) begin
                stale++;
                $display("STALE %s: listed but no such case", miss_names[i]);
            end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0 || stale > 0)
            $fatal(1, "tb_integrator: %0d unlisted failures, %0d stale listings", failed, stale);
        $finish;
    end

endmodule
