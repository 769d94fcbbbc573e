// Reset test of the loop logic
`timescale 1ns/1ps

module tb_reset;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic        injected = 1'b1;
    logic [15:0] s;
    logic [15:0] t;
    logic [29:0] f;
    logic        req;
    logic        lock;
    logic [3:0]  coarse;
    logic [7:0]  fine;

    int unknown = 0;
    int checked = 0;

    aramdll_loop dut (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .early    (early),
        .injected (injected),
        .s        (s),
        .t        (t),
        .f        (f),
        .req      (req),
        .lock     (lock),
        .coarse   (coarse),
        .fine     (fine)
    );

    always #5 ref_clk = ~ref_clk;

    // Check every output
    // Reduce each port on its own, because Icarus 13 returns 1 from
    // $isunknown on a concatenation wider than 64 bits even when it is known.
    task automatic check_outputs(input string phase);
        checked++;
        if ((^s) === 1'bx || (^t) === 1'bx || (^f) === 1'bx || (^req) === 1'bx || (^lock) === 1'bx
                || (^coarse) === 1'bx || (^fine) === 1'bx) begin
            unknown++;
            $display("FAIL %s at %0t: s %b t %b f %b req %b lock %b coarse %b fine %b",
                     phase, $time, s, t, f, req, lock, coarse, fine);
        end
    endtask

    initial begin
        int seed;

        // Hold reset over two edges before checking. A reset that is low
        // from time 0 has no falling edge, so the flops take it at a clock edge.
        seed = 7;
        $display("tb_reset: holding reset");
        repeat (2) @(posedge ref_clk);
        repeat (3) @(negedge ref_clk) check_outputs("reset");

        $display("tb_reset: releasing reset");
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 64; cycle++) begin
            @(negedge ref_clk);
            check_outputs("run");
            early = 1'($urandom(seed));
        end

        if (!req) begin
            unknown++;
            $display("FAIL req still low 64 cycles after reset");
        end
        $display("%0d passed, %0d failed", checked - unknown, unknown);
        if (unknown > 0)
            $fatal(1, "tb_reset: %0d checks saw an unknown output", unknown);
        $finish;
    end

endmodule
