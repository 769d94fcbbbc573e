// Ring edge counter with one-bank snapshot
`timescale 1ns/1ps

module edge_counter (
    input  logic        ref_clk,
    input  logic        ring_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic [3:0]  q,
    input  logic        request,
    output logic        done,
    output logic [10:0] count
);

    // Requests and answers carry a 2-bit Gray tag, so a late answer to a
    // request that timed out is never taken for the next one.
    logic [1:0] request_tag;
    logic [1:0] ring_tag;
    logic [1:0] phase_tag;
    logic [1:0] snap_tag;
    logic [1:0] answer_tag;
    logic       waiting;

    logic [3:0] phase;
    logic [7:0] gray;
    logic [7:0] snap_gray;
    logic [3:0] snap_phase;
    logic [7:0] binary_next;

    function automatic logic [1:0] gray2_next(input logic [1:0] value);
        return {value[0], ~value[1]};
    endfunction

    function automatic logic [7:0] gray_to_binary(input logic [7:0] value);
        logic [7:0] binary;
        binary[7] = value[7];
        for (int i = 6; i >= 0; i--)
            binary[i] = binary[i+1] ^ value[i];
        return binary;
    endfunction

    // Decode the Johnson phase: count 0 is 0000, count 4 is 1111, count 7 is 1000
    function automatic logic [2:0] johnson_count(input logic [3:0] value);
        int ones;
        ones = int'(value[0]) + int'(value[1]) + int'(value[2]) + int'(value[3]);
        return value[3] ? 3'(8 - ones) : 3'(ones);
    endfunction

    // Issue a request in the reference domain
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            request_tag <= '0;
            waiting     <= 1'b0;
        end else if (request) begin
            request_tag <= gray2_next(request_tag);
            waiting     <= 1'b1;
        end else if (waiting && answer_tag == request_tag) begin
            waiting     <= 1'b0;
        end
    end

    synchronizer #(.WIDTH(2)) ring_sync (
        .clk   (ring_clk),
        .rst_n (rst_n),
        .d     (request_tag),
        .q     (ring_tag)
    );

    // Capture the phase beside div8 on the falling ring edge, half a period
    // after q has moved, and before the next div_clk edge takes the count.
    always_ff @(negedge ring_clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= '0;
            phase_tag <= '0;
        end else if (ring_tag != phase_tag) begin
            phase     <= q;
            phase_tag <= ring_tag;
        end
    end

    // Count div_clk edges in Gray code and take the snapshot beside the phase
    assign binary_next = gray_to_binary(gray) + 8'd1;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray       <= '0;
            snap_gray  <= '0;
            snap_phase <= '0;
            snap_tag   <= '0;
        end else begin
            gray <= binary_next ^ (binary_next >> 1);
            if (phase_tag != snap_tag) begin
                snap_gray  <= gray;
                snap_phase <= phase;
                snap_tag   <= phase_tag;
            end
        end
    end

    synchronizer #(.WIDTH(2)) answer_sync (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (snap_tag),
        .q     (answer_tag)
    );

    // Hand the count over once its tag is back; the bank is steady by then.
    // div_clk rises as div8 enters count 0, so a count is 8 per div_clk edge
    // plus the Johnson count.
    assign done  = waiting && answer_tag == request_tag;
    assign count = {gray_to_binary(snap_gray), 3'b000} + 11'(johnson_count(snap_phase));

endmodule
