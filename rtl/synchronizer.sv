// Two-flop synchroniser
`timescale 1ns/1ps

module synchronizer #(
    parameter int WIDTH      = 1,
    parameter bit HALF_CYCLE = 1'b0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            meta <= '0;
        else
            meta <= d;

    // Take the second stage on the falling edge where half a cycle of
    // latency matters; half a reference period is ample to resolve.
    if (HALF_CYCLE) begin : falling
        always_ff @(negedge clk or negedge rst_n)
            if (!rst_n)
                q <= '0;
            else
                q <= meta;
    end else begin : rising
        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n)
                q <= '0;
            else
                q <= meta;
    end

endmodule
