// Register block bench
`timescale 1ns/1ps

module tb_registers;

    localparam real REF_PERIOD = 10.0;

    localparam logic [3:0] CTRL    = 4'd0;
    localparam logic [3:0] STATUS  = 4'd1;
    localparam logic [3:0] COARSE  = 4'd2;
    localparam logic [3:0] FINE    = 4'd3;
    localparam logic [3:0] K       = 4'd4;
    localparam logic [3:0] LOCKCFG = 4'd5;
    localparam logic [3:0] CAUSE   = 4'd6;

    localparam int REFUSED_BIT = 4;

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

    int failures = 0;
    int checks = 0;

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

    task automatic check(input bit condition, input string what);
        checks++;
        if (condition)
            $display("PASS %s", what);
        else begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we    = 1'b0;
    endtask

    // Read every address through the port
    logic [7:0] readback [16];

    task automatic read_all();
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #0.1;
            readback[address] = reg_rdata;
        end
    endtask

    function automatic bit refused_flag();
        return readback[STATUS][REFUSED_BIT];
    endfunction

    // Every register as last read, with the refused flag masked
    function automatic logic [127:0] register_state();
        logic [127:0] state;
        for (int address = 0; address < 16; address++)
            state[address*8 +: 8] = readback[address];
        state[STATUS*8 + REFUSED_BIT] = 1'b0;
        return state;
    endfunction

    // The stored values that no read shows
    function automatic logic [39:0] stored_state();
        return {dut.register_block.manual_coarse, dut.register_block.manual_fine,
                dut.register_block.manual_k, dut.register_block.lock_window,
                dut.register_block.lock_changes, dut.register_block.run,
                dut.register_block.manual, dut.register_block.hold,
                dut.register_block.frac_bits, dut.register_block.clear_lol, 3'd0};
    endfunction

    // A refused write must set refused and change nothing else
    task automatic expect_refused(input logic [3:0] address, input logic [7:0] data);
        logic [127:0] before_read;
        logic [39:0]  before_stored;
        logic [7:0]   status;

        write_register(FINE, dut.register_block.manual_fine);
        read_all();
        status        = readback[STATUS];
        before_read   = register_state();
        before_stored = stored_state();
        write_register(address, data);
        @(posedge ref_clk);
        #1;
        read_all();
        read_all();
        check(!status[REFUSED_BIT] && refused_flag()
              && register_state() == before_read && stored_state() == before_stored,
              $sformatf("write of 0x%02h to address %0d is refused and changes nothing else", data, address));
    endtask

    // An accepted write must clear refused and read back
    task automatic expect_accepted(input logic [3:0] address, input logic [7:0] data, input logic [7:0] expected);
        logic [7:0] status;
        logic [7:0] value;

        write_register(4'd9, 8'h00);
        write_register(address, data);
        read_all();
        status = readback[STATUS];
        value  = readback[address];
        check(!status[REFUSED_BIT] && value == expected,
              $sformatf("write of 0x%02h to address %0d is accepted and reads 0x%02h (0x%02h)",
                        data, address, expected, value));
    endtask

    initial begin
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (3) @(posedge ref_clk);

        // Reset values
        $display("RUN  reset values");
        read_all();
        check(readback[CTRL] == 8'h10, "CTRL resets to F = 2");
        read_all();
        check(readback[STATUS] == 8'h00, "STATUS resets to OPEN with no flag");
        read_all();
        check(readback[COARSE] == 8'd8 && readback[FINE] == 8'd128, "the codes read 8 and 128");
        read_all();
        check(readback[K] == 8'd190, "K reads 190");
        read_all();
        check(readback[LOCKCFG] == 8'h16, "LOCKCFG resets to a window of 6 and 1 change");
        read_all();
        check(readback[CAUSE] == 8'h00, "CAUSE resets to 0, no cause");
        read_all();
        for (int address = 7; address < 16; address++)
            check(readback[address] == 8'h00, $sformatf("unused address %0d reads 0", address));

        // Writes in range
        $display("RUN  writes in range");
        expect_accepted(CTRL, 8'h1e, 8'h1e);
        expect_accepted(CTRL, 8'h3c, 8'h1c);
        expect_accepted(CTRL, 8'h00, 8'h00);
        expect_accepted(CTRL, 8'h10, 8'h10);
        expect_accepted(LOCKCFG, 8'h14, 8'h14);
        expect_accepted(LOCKCFG, 8'h8f, 8'h8f);
        expect_accepted(LOCKCFG, 8'h28, 8'h28);
        write_register(COARSE, 8'd0);
        read_all();
        check(!refused_flag() && dut.register_block.manual_coarse == 4'd0, "COARSE 0 is accepted");
        write_register(COARSE, 8'd14);
        read_all();
        check(!refused_flag() && dut.register_block.manual_coarse == 4'd14, "COARSE 14 is accepted");
        write_register(FINE, 8'd0);
        read_all();
        check(!refused_flag() && dut.register_block.manual_fine == 8'd0, "FINE 0 is accepted");
        write_register(FINE, 8'd255);
        read_all();
        check(!refused_flag() && dut.register_block.manual_fine == 8'd255, "FINE 255 is accepted");
        write_register(K, 8'd16);
        read_all();
        check(!refused_flag() && dut.register_block.manual_k == 8'd16, "K 16 is accepted");
        write_register(K, 8'd240);
        read_all();
        check(!refused_flag() && dut.register_block.manual_k == 8'd240, "K 240 is accepted");
        read_all();
        check(readback[COARSE] == 8'd8 && readback[FINE] == 8'd128 && readback[K] == 8'd190,
              "stored codes do not move the codes in use");

        // Stored codes come into use at a manual start
        $display("RUN  manual start from the stored codes");
        write_register(COARSE, 8'd14);
        write_register(FINE, 8'd255);
        write_register(K, 8'd240);
        write_register(CTRL, 8'h13);
        repeat (6) @(posedge ref_clk);
        read_all();
        check(readback[COARSE] == 8'd14 && readback[FINE] == 8'd255 && readback[K] == 8'd240,
              "the manual start uses the stored codes");
        write_register(COARSE, 8'd3);
        repeat (2) @(posedge ref_clk);
        read_all();
        check(readback[COARSE] == 8'd14, "a write to COARSE does not move the running code");
        write_register(CTRL, 8'h10);
        repeat (2) @(posedge ref_clk);

        // Writes out of range and to unused addresses
        $display("RUN  refused writes");
        expect_refused(CTRL, 8'h40);
        expect_refused(CTRL, 8'h80);
        expect_refused(CTRL, 8'hc1);
        expect_refused(CTRL, 8'h53);
        expect_refused(STATUS, 8'h00);
        expect_refused(STATUS, 8'hff);
        expect_refused(COARSE, 8'd15);
        expect_refused(COARSE, 8'd16);
        expect_refused(COARSE, 8'd255);
        expect_refused(K, 8'd0);
        expect_refused(K, 8'd15);
        expect_refused(K, 8'd241);
        expect_refused(K, 8'd255);
        expect_refused(LOCKCFG, 8'h23);
        expect_refused(LOCKCFG, 8'h20);
        expect_refused(LOCKCFG, 8'h08);
        expect_refused(LOCKCFG, 8'h98);
        expect_refused(LOCKCFG, 8'hf8);

        // Refuse every write to the read-only CAUSE
        $display("RUN  CAUSE is read-only");
        expect_refused(CAUSE, 8'h00);
        expect_refused(CAUSE, 8'h01);
        expect_refused(CAUSE, 8'h03);
        expect_refused(CAUSE, 8'hff);
        check(readback[CAUSE] == 8'h00 && dut.cause == 2'd0, "CAUSE still reads 0 after the refused writes");
        for (int address = 7; address < 16; address++) begin
            expect_refused(4'(address), 8'h00);
            expect_refused(4'(address), 8'hff);
        end

        // The flag clears at the next accepted write
        write_register(FINE, 8'd100);
        read_all();
        check(!refused_flag(), "the next accepted write clears refused");

        $display("%0d checks, %0d failed", checks, failures);
        if (failures > 0)
            $fatal(1, "tb_registers: %0d checks failed", failures);
        $finish;
    end

endmodule
