// Reset test of the whole logic
`timescale 1ns/1ps

module tb_reset;

    localparam real REF_PERIOD = 10.0;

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

    int unknown = 0;
    int checked = 0;
    int seed = 7;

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

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    // Check every output on its own
    // Reduce each port alone, because Icarus 13 returns 1 from $isunknown on
    // a concatenation wider than 64 bits even when it is known.
    task automatic check_outputs(input string phase);
        checked++;
        if ((^reg_rdata) === 1'bx || (^core_rst_n) === 1'bx || (^run_req) === 1'bx
                || (^inj_en) === 1'bx || (^req) === 1'bx || (^s) === 1'bx || (^t) === 1'bx
                || (^f) === 1'bx || (^lock) === 1'bx || (^lol) === 1'bx || (^cal_fail) === 1'bx
                || (^coarse) === 1'bx || (^fine) === 1'bx) begin
            unknown++;
            $display("FAIL %s at %0t: rdata %b core_rst_n %b run_req %b inj_en %b req %b lock %b lol %b cal_fail %b coarse %b fine %b s %b t %b f %b",
                     phase, $time, reg_rdata, core_rst_n, run_req, inj_en, req, lock, lol, cal_fail,
                     coarse, fine, s, t, f);
        end
    endtask

    // Write one register on the next rising edge
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we    = 1'b0;
    endtask

    // Run for some cycles with random decisions and read addresses, checking every output
    task automatic run_checked(input string phase, input int cycles);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge ref_clk);
            check_outputs(phase);
            early    = 1'($urandom(seed));
            reg_addr = 4'($urandom(seed));
        end
    endtask

    initial begin
        // Hold reset over two edges before checking. A reset that is low
        // from time 0 has no falling edge, so the flops take it at a clock edge.
        $display("tb_reset: holding reset");
        repeat (3) @(posedge ref_clk);
        run_checked("reset", 3);

        $display("tb_reset: releasing reset, logic in OPEN");
        rst_n = 1'b1;
        run_checked("open", 8);

        $display("tb_reset: manual start");
        write_register(4'd2, 8'd5);
        write_register(4'd3, 8'd100);
        write_register(4'd0, 8'b0001_0011);
        run_checked("manual", 60);

        $display("tb_reset: standby and wake");
        stby = 1'b1;
        run_checked("standby", 12);
        stby = 1'b0;
        run_checked("wake", 30);

        $display("tb_reset: reference lost for 1 us");
        @(negedge ref_clk);
        force ref_clk = 1'b0;
        #1000;
        release ref_clk;
        run_checked("reference back", 40);

        $display("tb_reset: search from OPEN");
        write_register(4'd0, 8'b0001_0000);
        run_checked("stopped", 4);
        write_register(4'd0, 8'b0001_0001);
        run_checked("search", 400);

        $display("tb_reset: reset while running");
        rst_n = 1'b0;
        run_checked("reset again", 4);
        rst_n = 1'b1;
        run_checked("after reset", 8);

        $display("unknown_outputs = %0d", unknown);
        $display("%0d checks, %0d with an unknown output", checked, unknown);
        if (unknown > 0)
            $fatal(1, "tb_reset: %0d checks saw an unknown output", unknown);
        $finish;
    end

endmodule
