// Delay line code encoder
`timescale 1ns/1ps

module st_encode (
    input  logic [3:0]  coarse,
    input  logic [7:0]  fine,
    output logic [15:0] s,
    output logic [15:0] t,
    output logic [29:0] f
);

    // Element states as (S, T)
    localparam logic [1:0] STATE_PASS      = 2'b01;
    localparam logic [1:0] STATE_TURN      = 2'b10;
    localparam logic [1:0] STATE_PAST_TURN = 2'b11;

    // Map each element against the coarse code
    for (genvar i = 0; i < 16; i++) begin : element
        logic [1:0] state;
        assign state = (i < coarse)      ? STATE_PASS
                     : (i == coarse)     ? STATE_TURN
                     : (i == coarse + 1) ? STATE_PAST_TURN
                     :                     STATE_TURN;
        assign s[i] = state[1];
        assign t[i] = state[0];
    end

    // Build unit and segment thermometers
    for (genvar i = 0; i < 15; i++) begin : thermometer
        assign f[i]      = fine[3:0] > i;
        assign f[15 + i] = fine[7:4] > i;
    end

endmodule
