// Gate-level bench of the routed logic
`timescale 1ns/1ps

module tb_gate;

    localparam logic [3:0] CTRL   = 4'd0;
    localparam logic [3:0] STATUS = 4'd1;
    localparam logic [7:0] CTRL_START = 8'h11;

    localparam int  LOCK_CYCLES   = 600;
    localparam int  HELD_CYCLES   = 64;
    localparam real PHASE_STEP_NS = 0.05;
    localparam int  SWEEP_COUNTS  = 2;
    localparam int  COUNT_LIMIT   = 80;

    logic       ref_in    = 1'b0;
    logic       rst_n     = 1'b0;
    logic       stby      = 1'b0;
    logic       reg_we    = 1'b0;
    logic [3:0] reg_addr  = STATUS;
    logic [7:0] reg_wdata = 8'd0;
    wire  [7:0] reg_rdata;
    wire        clk_out;
    wire        lock;
    wire        lol;
    wire        cal_fail;
    wire  [3:0] coarse;
    wire  [7:0] fine;

    aramdll_model dut (
        .ref_in    (ref_in),
        .rst_n     (rst_n),
        .stby      (stby),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .clk_out   (clk_out),
        .lock      (lock),
        .lol       (lol),
        .cal_fail  (cal_fail),
        .coarse    (coarse),
        .fine      (fine)
    );

    int checks = 0;
    int failed = 0;

    task automatic check(input bit ok, input string label, input string reason);
        checks++;
        if (ok) begin
            $display("check PASS %s", label);
        end else begin
            failed++;
            $display("check FAIL %s: %s", label, reason);
        end
    endtask

    // Reference source with a phase shift on request
    real ref_period_ns = 10.0;
    real ref_shift_ns  = 0.0;

    initial begin
        #3.0;
        forever begin
            ref_in = 1'b1;
            #(ref_period_ns / 2.0);
            ref_in = 1'b0;
            #(ref_period_ns / 2.0 + ref_shift_ns);
            ref_shift_ns = 0.0;
        end
    end

    // Ring period at clk_out
    real last_rise   = -1.0;
    real last_period = 0.0;

    always @(posedge clk_out) begin
        if (last_rise >= 0.0)
            last_period = $realtime - last_rise;
        last_rise = $realtime;
    end

    task automatic cycles(input int count);
        repeat (count) @(negedge ref_in);
    endtask

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_in);
        #0.1;
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge ref_in);
        #0.1;
        reg_we    = 1'b0;
        reg_addr  = STATUS;
    endtask

    // Count output bits of the logic that are unknown
    function automatic int unknown_outputs();
        return $countbits({dut.logic_core.reg_rdata, dut.logic_core.core_rst_n, dut.logic_core.run_req,
                           dut.logic_core.inj_en, dut.logic_core.req, dut.logic_core.s, dut.logic_core.t,
                           dut.logic_core.f, dut.logic_core.lock, dut.logic_core.lol,
                           dut.logic_core.cal_fail, dut.logic_core.coarse, dut.logic_core.fine}, 1'bx, 1'bz);
    endfunction

    task automatic reset_and_start;
        rst_n = 1'b0;
        cycles(4);
        #1.0;
        rst_n = 1'b1;
        cycles(2);
        write_register(CTRL, CTRL_START);
    endtask

    // Lock from reset with the routed logic, and dump its switching while locked
    task automatic case_lock(input string vcd);
        int unknown;
        int taken;
        int dropped;

        rst_n = 1'b0;
        cycles(4);
        unknown = unknown_outputs();
        check(unknown == 0, "gate.reset_outputs", $sformatf("%0d unknown outputs in reset", unknown));
        #1.0;
        rst_n = 1'b1;
        unknown = 0;
        for (int cycle = 0; cycle < 8; cycle++) begin
            @(negedge ref_in);
            unknown += unknown_outputs();
        end
        check(unknown == 0, "gate.outputs_known", $sformatf("%0d unknown outputs after reset", unknown));
        write_register(CTRL, CTRL_START);
        taken = -1;
        for (int cycle = 1; cycle <= LOCK_CYCLES && taken < 0; cycle++) begin
            @(negedge ref_in);
            if (unknown_outputs() != 0) unknown++;
            if (lock === 1'b1) taken = cycle;
        end
        check(unknown == 0, "gate.outputs_known_in_lock", $sformatf("unknown outputs in %0d cycles", unknown));
        check(taken > 0, "gate.locked", $sformatf("no lock within %0d cycles", LOCK_CYCLES));
        if (taken < 0)
            return;
        $display("gate: lock %0d cycles after the start at (%0d, %0d)", taken, coarse, fine);

        // Hold lock with the switching dumped for the power figure
        cycles(16);
        $dumpfile(vcd);
        $dumpvars(0, dut.logic_core);
        dropped = 0;
        for (int cycle = 0; cycle < HELD_CYCLES; cycle++) begin
            @(negedge ref_in);
            if (lock !== 1'b1) dropped++;
        end
        $dumpoff;
        $display("gate: activity of %0d locked cycles from %.1f ns", HELD_CYCLES, $realtime - HELD_CYCLES * ref_period_ns);
        check(dropped == 0, "gate.lock_held", $sformatf("lock low in %0d of %0d cycles", dropped, HELD_CYCLES));
    endtask

    // Count against the ring at reference phases across a frame. The search's
    // raw count is read from its flops, one value a trial.
    // The netlist keeps each bit as a net of its own, with a plain name
    wire [10:0] measured = {dut.logic_core.search__measured_10_, dut.logic_core.search__measured_9_, dut.logic_core.search__measured_8_, dut.logic_core.search__measured_7_, dut.logic_core.search__measured_6_, dut.logic_core.search__measured_5_, dut.logic_core.search__measured_4_, dut.logic_core.search__measured_3_, dut.logic_core.search__measured_2_, dut.logic_core.search__measured_1_, dut.logic_core.search__measured_0_};

    task automatic case_count;
        int  points;
        int  counted;
        int  worst_point;
        int  unknown;
        real expected;
        real error;
        real worst_error;
        real frame_ns;
        logic [10:0] last;

        points      = 1;
        counted     = 0;
        unknown     = 0;
        worst_error = 0.0;
        worst_point = 0;
        frame_ns    = 0.0;
        for (int point = 0; point < points; point++) begin
            reset_and_start();
            @(posedge clk_out);
            ref_shift_ns = point * PHASE_STEP_NS;
            last = measured;
            for (int taken = 0; taken < SWEEP_COUNTS; taken++) begin
                int waited;

                waited = 0;
                while (measured === last && waited < COUNT_LIMIT * 16) begin
                    @(posedge ref_in);
                    waited++;
                end
                last = measured;
                if ($isunknown(measured)) begin
                    unknown++;
                    continue;
                end

                // A coarse trial counts over four reference cycles, or eight on a slow code
                expected = 4.0 * ref_period_ns / last_period;
                error = measured - expected;
                if (error < 0.0) error = -error;
                if (measured > 1.5 * expected && measured - 2.0 * expected < error && 2.0 * expected - measured < error)
                    error = (measured > 2.0 * expected) ? measured - 2.0 * expected : 2.0 * expected - measured;
                counted++;
                if (error > worst_error) begin
                    worst_error = error;
                    worst_point = point;
                end
                if (point == 0 && taken == 0) begin
                    frame_ns = 8.0 * last_period;
                    points   = int'(frame_ns / PHASE_STEP_NS) + 1;
                end
            end
        end
        $display("count: %0d counts at %0d reference phases over %.2f ns, worst error %.2f at %.2f ns",
                 counted, points, frame_ns, worst_error, worst_point * PHASE_STEP_NS);
        check(unknown == 0, "count.known", $sformatf("%0d unknown counts", unknown));
        check(counted == SWEEP_COUNTS * points, "count.all_taken",
              $sformatf("%0d of %0d counts taken", counted, SWEEP_COUNTS * points));
        check(worst_error < 1.0 + 1e-6, "count.within_one",
              $sformatf("count %.2f off at phase %.2f ns", worst_error, worst_point * PHASE_STEP_NS));
    endtask

    initial begin
        string scenario;
        string vcd;
        string sdf;

        if (!$value$plusargs("case=%s", scenario))
            $fatal(1, "tb_gate: no +case given");
        if ($value$plusargs("sdf=%s", sdf)) begin
            $display("tb_gate: delays from %s", sdf);
            $sdf_annotate(sdf, dut.logic_core);
        end
        $display("tb_gate: case %s", scenario);
        if (scenario == "lock") begin
            if (!$value$plusargs("vcd=%s", vcd))
                $fatal(1, "tb_gate: +vcd is missing");
            case_lock(vcd);
        end else if (scenario == "count")
            case_count();
        else
            $fatal(1, "tb_gate: no case is named %s", scenario);
        check(dut.assertion_failures == 0, "gate.model_assertions",
              $sformatf("%0d assertions of the model failed", dut.assertion_failures));
        $display("done checks %0d failed %0d", checks, failed);
        $finish;
    end

endmodule
