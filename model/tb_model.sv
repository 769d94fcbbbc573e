// aramdll model testbench
`timescale 1ns/1fs

module tb_model;

    logic       ref_in = 1'b0;
    logic       rst_n = 1'b1;
    logic       stby = 1'b0;
    logic       reg_we = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [7:0] reg_rdata;
    logic       clk_out;
    logic       lock;
    logic       lol;
    logic       cal_fail;
    logic [3:0] coarse;
    logic [7:0] fine;

    // Reference: period, first edge, sinusoidal period modulation, phase step
    real ref_period_ns = 10.0;
    real ref_first_ns = 5.0;
    real modulation_ns = 0.0;
    real modulation_ratio = 0.0;
    int  modulation_start = 0;
    real step_ns = 0.0;
    real step_after_ns = -1.0;
    real stop_ns = 100.0;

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

    function automatic real plus_real(input string name, input real fallback);
        real value;
        string text;

        if (!$value$plusargs({name, "=%s"}, text))
            return fallback;
        if ($sscanf(text, "%f", value) != 1)
            $fatal(1, "tb_model: +%s=%s is not a number", name, text);
        return value;
    endfunction

    initial begin
        ref_period_ns    = plus_real("ref_period_ps", 10000.0) / 1000.0;
        ref_first_ns     = plus_real("ref_first_ps", 5000.0) / 1000.0;
        modulation_ns    = plus_real("modulation_ps", 0.0) / 1000.0;
        modulation_ratio = plus_real("modulation_ratio", 0.0);
        modulation_start = int'(plus_real("modulation_start", 0.0));
        step_ns          = plus_real("step_ps", 0.0) / 1000.0;
        step_after_ns    = plus_real("step_after_ns", -1.0);
        stop_ns          = plus_real("stop_ns", 100.0);
        if (!(ref_period_ns > 0.0) || !(stop_ns > 0.0))
            $fatal(1, "tb_model: the reference period and the stop time must be positive");
    end

    // Note the first ring restart after step_after_ns
    bit restarted = 1'b0;

    always @(posedge dut.running)
        if (step_after_ns >= 0.0 && $realtime >= step_after_ns)
            restarted = 1'b1;

    // Reference edges. With step_after_ns set, the edges after the one that
    // first restarts the ring after that time arrive step_ns late.
    initial begin : reference
        real edge_ns;
        real period_ns;
        bit  stepped;

        #0;
        edge_ns = ref_first_ns;
        stepped = 1'b0;
        for (int cycle = 0; ; cycle++) begin
            if (step_after_ns >= 0.0 && !stepped && restarted)
                stepped = 1'b1;
            #(edge_ns + (stepped ? step_ns : 0.0) - $realtime);
            ref_in = 1'b1;
            period_ns = ref_period_ns;
            if (cycle >= modulation_start)
                period_ns += modulation_ns * $sin(2.0 * 3.14159265358979 * modulation_ratio
                                                  * (cycle - modulation_start));
            #(period_ns / 2.0);
            ref_in = 1'b0;
            edge_ns += period_ns;
        end
    end

    // Pin schedule: lines of time in ns, then rst_n V, stby V or write ADDR DATA
    initial begin : schedule
        string path;
        string line;
        string what;
        int    file;
        int    line_number;
        int    items;
        int    first;
        int    second;
        real   at_ns;

        if ($value$plusargs("schedule=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "tb_model: cannot open the schedule %s", path);
            line_number = 0;
            while ($fgets(line, file)) begin
                line_number++;
                if ($sscanf(line, "%s", what) != 1 || what[0] == "#")
                    continue;
                items = $sscanf(line, "%f %s %d %d", at_ns, what, first, second);
                if (items < 3 || at_ns < $realtime)
                    $fatal(1, "tb_model: %s line %0d is not a time in order with a pin and a value",
                           path, line_number);
                #(at_ns - $realtime);
                if (what == "rst_n")
                    rst_n = first[0];
                else if (what == "stby")
                    stby = first[0];
                else if (what == "write") begin
                    if (items != 4 || first < 0 || first > 15 || second < 0 || second > 255)
                        $fatal(1, "tb_model: %s line %0d: write takes an address and a byte",
                               path, line_number);
                    reg_we    = 1'b1;
                    reg_addr  = 4'(first);
                    reg_wdata = 8'(second);
                    #(ref_period_ns);
                    reg_we    = 1'b0;
                end else
                    $fatal(1, "tb_model: %s line %0d: unknown pin %s", path, line_number, what);
            end
            $fclose(file);
        end
    end

    // Sweep events: each injected edge against the own edge, the logic's state and its carries
    int    events = 0;
    string events_path;

    initial
        if ($value$plusargs("sweep_events=%s", events_path)) begin
            events = $fopen(events_path, "w");
            if (events == 0)
                $fatal(1, "tb_model: cannot write the sweep events %s", events_path);
        end

    // Read the ring's own variables when a window closes. The ring then waits
    // for the injected edge, so own_ns and release_ns are still this frame's.
    always @(dut.ring.start_ns)
        if (events != 0 && dut.running && dut.ring.by_reference)
            $fdisplay(events, "inject %.6f %.6f", dut.ring.own_ns, dut.ring.release_ns);

    always @(dut.logic_core.state)
        if (events != 0)
            $fdisplay(events, "state %.6f %0d", $realtime, dut.logic_core.state);

    // Sample the carries before the edge's own updates land
    always @(posedge dut.ref_clk)
        if (events != 0 && (dut.logic_core.carry_up || dut.logic_core.carry_down))
            $fdisplay(events, "carry %.6f %0d", $realtime, dut.logic_core.carry_up ? 1 : -1);

    final
        if (events != 0) begin
            $fdisplay(events, "end %.6f", $realtime);
            $fclose(events);
        end

    initial begin
        #0;
        #(stop_ns);
        $display("tb_model: stop at %.3f ns, lock %0d, lol %0d, cal_fail %0d, code (%0d, %0d), %0d assertion failures",
                 $realtime, lock, lol, cal_fail, coarse, fine, dut.assertion_failures);
        $finish;
    end

endmodule
