// Edge counter bench
`timescale 1ns/1ps

module tb_count;

    localparam real REF_PERIOD   = 10.0;
    localparam int  COUNT_CYCLES = 16;
    localparam int  STARTS       = 16;
    localparam int  MEASURES     = 6;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        ring_clk = 1'b0;
    logic [3:0]  q = 4'b1000;
    logic        div_clk;
    logic        request = 1'b0;
    logic        done;
    logic [10:0] count;

    real ring_period = 1.25;
    bit  ring_on = 1'b0;
    int  failures = 0;
    int  checks = 0;

    edge_counter counter (
        .ref_clk  (ref_clk),
        .ring_clk (ring_clk),
        .div_clk  (div_clk),
        .rst_n    (rst_n),
        .q        (q),
        .request  (request),
        .done     (done),
        .count    (count)
    );

    always #(REF_PERIOD / 2.0) ref_clk = ~ref_clk;

    // Ring and Johnson divider, q and div_clk a little after the ring edge
    always begin
        wait (ring_on);
        while (ring_on) begin
            ring_clk = 1'b1;
            #(ring_period / 2.0);
            ring_clk = 1'b0;
            #(ring_period / 2.0);
        end
    end

    always @(posedge ring_clk)
        q <= #(ring_period / 8.0) {q[2:0], ~q[3]};

    assign div_clk = ~q[3];

    // Take one snapshot, waiting at most limit cycles for it
    task automatic snapshot(input int limit, output logic [10:0] value, output bit answered);
        @(negedge ref_clk) request = 1'b1;
        @(negedge ref_clk) request = 1'b0;
        answered = 1'b0;
        for (int cycle = 0; cycle < limit && !answered; cycle++) begin
            @(posedge ref_clk);
            if (done) begin
                answered = 1'b1;
                value    = count;
            end
        end
    endtask

    // Count over 16 reference cycles from one start phase of the ring
    task automatic run_case(input real period, input int start);
        logic [10:0] first;
        logic [10:0] second;
        logic [10:0] difference;
        bit          answered;
        real         expected;
        int          measured;
        int          worst;
        time         request_time;

        ring_period = period;
        expected    = COUNT_CYCLES * REF_PERIOD / period;
        ring_on     = 1'b0;
        rst_n       = 1'b0;
        q           = 4'b1000;
        repeat (2) @(posedge ref_clk);
        rst_n = 1'b1;
        #(start * period / STARTS);
        ring_on = 1'b1;
        repeat (3) @(posedge ref_clk);

        // Measure back to back, so the Gray count wraps within a case at fast rings
        worst = 0;
        for (int index = 0; index < MEASURES; index++) begin
            @(negedge ref_clk);
            request_time = $time;
            snapshot(COUNT_CYCLES - 2, first, answered);
            if (!answered) begin
                $display("FAIL period %.3f ns, start %0d/%0d: no answer to the first snapshot", period, start, STARTS);
                worst = 9999;
                break;
            end
            while ($time < request_time + COUNT_CYCLES * REF_PERIOD)
                @(negedge ref_clk);
            snapshot(COUNT_CYCLES, second, answered);
            if (!answered) begin
                $display("FAIL period %.3f ns, start %0d/%0d: no answer to the second snapshot", period, start, STARTS);
                worst = 9999;
                break;
            end
            difference = second - first;
            measured   = int'(difference);
            if ($abs(measured - expected) > worst)
                worst = int'($ceil($abs(measured - expected)));
            if ($abs(measured - expected) >= 1.0) begin
                $display("FAIL period %.3f ns, start %0d/%0d: %0d edges against %.2f", period, start, STARTS,
                         measured, expected);
                worst = 9999;
            end
        end
        checks++;
        if (worst > 1)
            failures++;
    endtask

    initial begin
        real periods [6];
        logic [10:0] value;
        bit          answered;

        periods = '{1.25, 1.3, 1.17, 0.3, 4.1, 8.7};
        foreach (periods[i]) begin
            $display("RUN  ring period %.3f ns, %0d start phases", periods[i], STARTS);
            for (int start = 0; start < STARTS; start++)
                run_case(periods[i], start);
        end

        // A stopped ring never answers
        $display("RUN  stopped ring");
        ring_on = 1'b0;
        repeat (4) @(posedge ref_clk);
        snapshot(40, value, answered);
        checks++;
        if (answered) begin
            failures++;
            $display("FAIL a stopped ring answered a snapshot");
        end else
            $display("PASS a stopped ring gives no snapshot");

        $display("%0d cases, %0d failed", checks, failures);
        if (failures > 0)
            $fatal(1, "tb_count: %0d cases failed", failures);
        $finish;
    end

endmodule
