// Bang-bang fine code integrator
`timescale 1ns/1ps

module bb_integrator (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic [7:0] preset_fine,
    input  logic [1:0] frac_bits,
    output logic [7:0] fine,
    output logic       valid
);

    // The accumulator always carries three fractional bits, and a step of
    // 2^-F LSB is 2^(3-F) of them, so every legal F shares one datapath.
    localparam int FRAC_WIDTH = 3;
    localparam int ACC_WIDTH  = 8 + FRAC_WIDTH;
    localparam int ACC_MAX    = (1 << ACC_WIDTH) - 1;
    localparam int WHOLE_STEP = 1 << FRAC_WIDTH;
    localparam int HALF_CODE  = WHOLE_STEP / 2;

    logic [ACC_WIDTH-1:0]  acc;
    logic                  acquire;
    logic                  have_last;
    logic                  last_early;
    logic [1:0]            in_flight;

    logic                  sign_change;
    int                    step_size;
    int                    take_back;
    int                    target;
    logic [ACC_WIDTH-1:0]  acc_next;
    logic [FRAC_WIDTH-1:0] acc_fraction;

    assign fine         = acc[ACC_WIDTH-1:FRAC_WIDTH];
    assign acc_fraction = acc[FRAC_WIDTH-1:0];
    assign take_back    = (int'(in_flight[0]) + int'(in_flight[1])) * WHOLE_STEP;

    // Choose the step for this decision
    always_comb begin
        sign_change = have_last && (early != last_early);
        step_size   = acquire ? WHOLE_STEP : (WHOLE_STEP >> frac_bits);

        // On the first sign change take back the whole steps still in flight
        // and land in the middle of that code. Landing on its lower end cost
        // F = 3 up to eight decisions to leave the code.
        if (acquire && sign_change)
            target = (last_early ? int'(acc) - take_back : int'(acc) + take_back)
                   - int'(acc_fraction) + HALF_CODE;
        else
            target = early ? int'(acc) + step_size : int'(acc) - step_size;

        // Saturate at both ends of the fine range
        if (target < 0)
            acc_next = '0;
        else if (target > ACC_MAX)
            acc_next = ACC_WIDTH'(ACC_MAX);
        else
            acc_next = ACC_WIDTH'(target);
    end

    // Load the preset on the first edge, then integrate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc        <= ACC_WIDTH'(128 << FRAC_WIDTH);
            valid      <= 1'b0;
            acquire    <= 1'b1;
            have_last  <= 1'b0;
            last_early <= 1'b0;
            in_flight  <= '0;
        end else if (!valid) begin
            acc        <= {preset_fine, {FRAC_WIDTH{1'b0}}};
            valid      <= 1'b1;
            acquire    <= 1'b1;
            have_last  <= 1'b0;
            in_flight  <= '0;
        end else begin
            acc        <= acc_next;
            have_last  <= 1'b1;
            last_early <= early;
            if (acquire && sign_change) begin
                acquire   <= 1'b0;
                in_flight <= '0;
            end else if (acquire) begin
                in_flight <= {in_flight[0], acc_next != acc};
            end
        end
    end

endmodule
