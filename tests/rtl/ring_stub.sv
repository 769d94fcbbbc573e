// Ring and divider stub for the logic benches
`timescale 1ns/1ps

module ring_stub (
    input  logic       ref_clk,
    input  logic       core_rst_n,
    input  logic       run_req,
    input  logic       inj_en,
    input  real        period,
    input  bit         reference_closes,
    output logic       ring_clk,
    output logic       div_clk,
    output logic [3:0] q,
    output logic       injected
);

    localparam logic [3:0] COUNT_7 = 4'b1000;
    localparam logic [3:0] COUNT_0 = 4'b0000;
    localparam logic [3:0] COUNT_6 = 4'b1100;

    logic running = 1'b0;

    initial begin
        ring_clk = 1'b0;
        q        = COUNT_7;
        injected = 1'b0;
    end

    // Start on a reference edge when the window is armed, otherwise at once
    always begin
        wait (core_rst_n && run_req);
        if (inj_en)
            @(posedge ref_clk);
        running = 1'b1;
        while (core_rst_n && run_req) begin
            ring_clk = 1'b1;
            #(period / 2.0);
            ring_clk = 1'b0;
            #(period / 2.0);
        end
        running = 1'b0;
    end

    // Count in Johnson code, held at count 7 while stopped
    always @(posedge ring_clk or negedge core_rst_n or negedge running)
        if (!core_rst_n || !running)
            q <= #0.1 COUNT_7;
        else
            q <= #0.1 {q[2:0], ~q[3]};

    assign div_clk = ~q[3];

    // Flag the window closed by the reference, cleared when the next one opens
    always @(posedge ring_clk or negedge run_req)
        if (!run_req)
            injected <= #0.1 1'b0;
        else if (q == COUNT_7)
            injected <= #0.1 inj_en && reference_closes;
        else if (q == COUNT_6)
            injected <= #0.1 1'b0;

endmodule
