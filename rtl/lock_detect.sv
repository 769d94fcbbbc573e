// Lock detector
`timescale 1ns/1ps

module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       early,
    input  logic       injected,
    input  logic [7:0] fine,
    output logic       lock
);

    localparam int WINDOW       = 8;
    localparam int MIN_CHANGES  = 2;
    localparam int MAX_SPAN     = 2;
    localparam int ONE_SIGN_MAX = 16;

    logic [WINDOW-1:0] changes;
    logic [7:0]        fine_history [WINDOW];
    logic [3:0]        decisions;
    logic [3:0]        injected_run;
    logic [4:0]        one_sign_run;
    logic              have_last;
    logic              last_early;

    logic              change_now;
    logic [WINDOW-1:0] changes_next;
    logic [3:0]        decisions_next;
    logic [3:0]        injected_run_next;
    logic [4:0]        one_sign_run_next;
    logic [7:0]        fine_max;
    logic [7:0]        fine_min;
    int                change_count;
    logic              set_lock;
    logic              clear_lock;

    // Compare the oldest decision with the one before the window as well,
    // so a period-8 cycle (++++----) shows exactly 2 changes in every window.
    assign changes_next = {changes[WINDOW-2:0], change_now};

    // Update the histories with this decision
    always_comb begin
        change_now        = have_last && (early != last_early);
        decisions_next    = (decisions < WINDOW) ? decisions + 4'd1 : decisions;
        injected_run_next = !injected ? 4'd0
                          : (injected_run < WINDOW) ? injected_run + 4'd1 : injected_run;
        one_sign_run_next = change_now ? 5'd1
                          : (one_sign_run < ONE_SIGN_MAX) ? one_sign_run + 5'd1 : one_sign_run;

        change_count = 0;
        for (int i = 0; i < WINDOW; i++)
            change_count += int'(changes_next[i]);

        fine_max = fine;
        fine_min = fine;
        for (int i = 0; i < WINDOW - 1; i++) begin
            if (fine_history[i] > fine_max) fine_max = fine_history[i];
            if (fine_history[i] < fine_min) fine_min = fine_history[i];
        end

        set_lock   = decisions_next == WINDOW && injected_run_next == WINDOW
                  && change_count >= MIN_CHANGES && (fine_max - fine_min) <= MAX_SPAN;
        clear_lock = !injected || one_sign_run_next >= ONE_SIGN_MAX;
    end

    // Register histories and lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            changes      <= '0;
            decisions    <= '0;
            injected_run <= '0;
            one_sign_run <= '0;
            have_last    <= 1'b0;
            last_early   <= 1'b0;
            lock         <= 1'b0;
            for (int i = 0; i < WINDOW; i++)
                fine_history[i] <= '0;
        end else if (enable) begin
            changes      <= changes_next;
            decisions    <= decisions_next;
            injected_run <= injected_run_next;
            one_sign_run <= one_sign_run_next;
            have_last    <= 1'b1;
            last_early   <= early;
            lock         <= set_lock || (lock && !clear_lock);
            fine_history[0] <= fine;
            for (int i = 1; i < WINDOW; i++)
                fine_history[i] <= fine_history[i-1];
        end
    end

endmodule
