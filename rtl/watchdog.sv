// Missing-reference watchdog
`timescale 1ns/1ps

module watchdog (
    input  logic ref_clk,
    input  logic div_clk,
    input  logic rst_n,
    input  logic arm,
    input  logic injected,
    output logic lost,
    output logic missing,
    output logic timeout
);

    localparam int QUIET_MAX = 4;

    logic [1:0] ref_tag;
    logic [1:0] seen_tag;
    logic [1:0] last_tag;
    logic [2:0] quiet;
    logic       clear_n;
    logic       active;

    // Count reference edges in Gray code
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            ref_tag <= '0;
        else
            ref_tag <= {ref_tag[0], ~ref_tag[1]};

    // Clear at once while disarmed; arming takes effect after two div_clk edges
    assign clear_n = rst_n && arm;

    synchronizer arm_sync (
        .clk   (div_clk),
        .rst_n (clear_n),
        .d     (1'b1),
        .q     (active)
    );

    synchronizer #(.WIDTH(2)) ref_sync (
        .clk   (div_clk),
        .rst_n (clear_n),
        .d     (ref_tag),
        .q     (seen_tag)
    );

    // Flag a reference that stays quiet for QUIET_MAX div_clk cycles
    always_ff @(posedge div_clk or negedge clear_n) begin
        if (!clear_n) begin
            last_tag <= '0;
            quiet    <= '0;
            missing  <= 1'b0;
        end else begin
            last_tag <= seen_tag;
            if (!active || seen_tag != last_tag)
                quiet <= '0;
            else if (int'(quiet) < QUIET_MAX)
                quiet <= quiet + 3'd1;
            if (active && seen_tag == last_tag && int'(quiet) + 1 >= QUIET_MAX)
                missing <= 1'b1;
        end
    end

    // Flag a window that the reference did not close, mid-frame
    always_ff @(negedge div_clk or negedge clear_n) begin
        if (!clear_n)
            timeout <= 1'b0;
        else if (active && !injected)
            timeout <= 1'b1;
    end

    assign lost = missing || timeout;

endmodule
