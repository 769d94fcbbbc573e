// Lock detector
`timescale 1ns/1ps

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       decide,
    input  logic       early,
    input  logic       injected,
    input  logic [7:0] fine,
    input  logic [3:0] window,
    input  logic [3:0] min_changes,
    input  logic       pause,
    input  logic       pinned,
    output logic       lock,
    output logic       lost
);

    localparam int DEPTH        = 15;
    localparam int MAX_SPAN     = 2;
    localparam int ONE_SIGN_MAX = 16;

    logic [DEPTH-1:0] changes;
    logic [7:0]       fine_history [DEPTH];
    logic [3:0]       decisions;
    logic [3:0]       injected_run;
    logic [4:0]       one_sign_run;
    logic             paused;
    logic             have_last;
    logic             last_early;

    logic             change_now;
    logic [DEPTH-1:0] changes_next;
    logic [3:0]       decisions_next;
    logic [3:0]       injected_run_next;
    logic [4:0]       one_sign_run_next;
    logic [4:0]       near_codes;
    logic             span_ok;
    logic signed [8:0] offset [DEPTH-1];
    logic [DEPTH-1:0] window_changes;
    int               change_count;
    logic             set_lock;
    logic             one_sign_loss;
    logic             clear_lock;

    // Compare the oldest decision with the one before the window as well,
    // so a period-8 cycle (++++----) shows exactly 2 changes in every window of 8.
    assign changes_next = {changes[DEPTH-2:0], change_now};

    for (genvar i = 0; i < DEPTH - 1; i++)
        assign offset[i] = {1'b0, fine_history[i]} - {1'b0, fine};

    // Update the histories with this decision
    always_comb begin
        change_now        = have_last && (early != last_early);
        decisions_next    = (decisions < DEPTH) ? decisions + 4'd1 : decisions;
        injected_run_next = !injected ? 4'd0
                          : (injected_run < DEPTH) ? injected_run + 4'd1 : injected_run;

        // A handover restarts the one-sign run, which then waits for a sign change
        if (pause || (paused && !change_now))
            one_sign_run_next = '0;
        else if (change_now)
            one_sign_run_next = 5'd1;
        else
            one_sign_run_next = (one_sign_run < ONE_SIGN_MAX) ? one_sign_run + 5'd1 : one_sign_run;

        // Mask the window first, so the count is a sum of bits and not a chain
        // of conditional adds
        for (int i = 0; i < DEPTH; i++)
            window_changes[i] = changes_next[i] && i < int'(window);
        change_count = $countones(window_changes);

        // Compare every code of the window with the current one, in parallel.
        // A span of at most 2 LSB leaves every code within 2 of the current one,
        // and no codes 3 or 4 apart.
        near_codes = 5'b00100;
        span_ok    = 1'b1;
        for (int i = 0; i < DEPTH - 1; i++)
            if (i < int'(window) - 1) begin
                if (offset[i] > 9'sd2 || offset[i] < -9'sd2)
                    span_ok = 1'b0;
                for (int j = 0; j < 5; j++)
                    if (offset[i] == 9'(j - MAX_SPAN))
                        near_codes[j] = 1'b1;
            end
        if ((near_codes[0] && near_codes[3]) || (near_codes[0] && near_codes[4]) || (near_codes[1] && near_codes[4]))
            span_ok = 1'b0;

        // Counters saturate at the history depth, so a new window takes effect at once
        set_lock      = decisions_next >= window && injected_run_next >= window
                     && change_count >= int'(min_changes) && span_ok;
        one_sign_loss = one_sign_run_next >= ONE_SIGN_MAX;
        clear_lock    = !injected || one_sign_loss || pinned;
    end

    // Register histories and lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            changes      <= '0;
            decisions    <= '0;
            injected_run <= '0;
            one_sign_run <= '0;
            paused       <= 1'b0;
            have_last    <= 1'b0;
            last_early   <= 1'b0;
            lock         <= 1'b0;
            lost         <= 1'b0;
            for (int i = 0; i < DEPTH; i++)
                fine_history[i] <= '0;
        end else if (restart) begin
            changes      <= '0;
            decisions    <= '0;
            injected_run <= '0;
            one_sign_run <= '0;
            paused       <= 1'b0;
            have_last    <= 1'b0;
            lock         <= 1'b0;
            lost         <= 1'b0;
        end else if (decide) begin
            changes      <= changes_next;
            decisions    <= decisions_next;
            injected_run <= injected_run_next;
            one_sign_run <= one_sign_run_next;
            paused       <= pause || (paused && !change_now);
            have_last    <= !pause;
            last_early   <= early;
            lock         <= (set_lock && !pinned) || (lock && !clear_lock);
            lost         <= lock && (one_sign_loss || pinned);
            fine_history[0] <= fine;
            for (int i = 1; i < DEPTH; i++)
                fine_history[i] <= fine_history[i-1];
        end else begin
            lost         <= 1'b0;
        end
    end

endmodule
