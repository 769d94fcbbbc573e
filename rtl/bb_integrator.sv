// Bang-bang fine code integrator
`timescale 1ns/1ps

module bb_integrator (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       decide,
    input  logic       load,
    input  logic [7:0] load_fine,
    input  logic       load_walk,
    input  logic [1:0] frac_bits,
    input  logic       carry_up_ok,
    input  logic       carry_down_ok,
    input  logic       carry_keep_steps,
    input  logic [7:0] fine_floor,
    input  logic [7:0] k_up,
    input  logic [7:0] k_down,
    output logic [7:0] fine,
    output logic [7:0] fine_next,
    output logic       acquire,
    output logic       sign_change,
    output logic       settled,
    output logic       carry_up,
    output logic       carry_down,
    output logic       pinned
);

    // The accumulator always carries three fractional bits, and a step of
    // 2^-F LSB is 2^(3-F) of them, so every legal F shares one datapath.
    localparam int FRAC_WIDTH = 3;
    localparam int ACC_WIDTH  = 8 + FRAC_WIDTH;
    localparam int ACC_MAX    = (1 << ACC_WIDTH) - 1;
    localparam int WHOLE_STEP = 1 << FRAC_WIDTH;
    localparam int HALF_CODE  = WHOLE_STEP / 2;

    logic [ACC_WIDTH-1:0]  acc;
    logic                  have_last;
    logic                  last_early;
    logic [6:0]            flight_new;
    logic [6:0]            flight_old;
    logic [1:0]            walk_shift;

    int                    step_size;
    int                    take_back;
    int                    target;
    int                    k_up_scaled;
    int                    k_down_scaled;
    logic                  past_top;
    logic                  past_bottom;
    logic [ACC_WIDTH-1:0]  acc_next;
    logic [FRAC_WIDTH-1:0] acc_fraction;

    assign fine         = acc[ACC_WIDTH-1:FRAC_WIDTH];
    assign acc_fraction = acc[FRAC_WIDTH-1:0];
    assign fine_next    = acc_next[ACC_WIDTH-1:FRAC_WIDTH];
    assign take_back    = int'(flight_new) + int'(flight_old);
    assign k_up_scaled   = int'(k_up) * WHOLE_STEP;
    assign k_down_scaled = int'(k_down) * WHOLE_STEP;

    // Choose the step for this decision
    always_comb begin
        sign_change = decide && have_last && (early != last_early);
        settled     = acquire && sign_change && walk_shift == 0;
        step_size   = acquire ? (WHOLE_STEP << walk_shift) : (WHOLE_STEP >> frac_bits);

        // At a sign change of the walk take back the steps still in flight and
        // halve the step. On the last one land in the middle of that code.
        // Landing on its lower end cost F = 3 up to eight decisions to leave the code.
        if (acquire && sign_change && walk_shift != 0)
            target = last_early ? int'(acc) - take_back : int'(acc) + take_back;
        else if (acquire && sign_change)
            target = (last_early ? int'(acc) - take_back : int'(acc) + take_back)
                   - int'(acc_fraction) + HALF_CODE;
        else
            target = early ? int'(acc) + step_size : int'(acc) - step_size;

        past_top    = target > ACC_MAX;
        past_bottom = target < int'(fine_floor) * WHOLE_STEP;
        carry_up    = decide && past_top && carry_up_ok;
        carry_down  = decide && past_bottom && carry_down_ok;
        pinned      = decide && ((past_top && !carry_up_ok) || (past_bottom && !carry_down_ok));

        // Hand over to the next coarse code past an end, otherwise saturate
        if (carry_up)
            acc_next = ACC_WIDTH'(target - k_up_scaled);
        else if (carry_down)
            acc_next = ACC_WIDTH'(target + k_down_scaled);
        else if (past_bottom)
            acc_next = {fine_floor, {FRAC_WIDTH{1'b0}}};
        else if (past_top)
            acc_next = ACC_WIDTH'(ACC_MAX);
        else
            acc_next = ACC_WIDTH'(target);
    end

    // Load a start code, then integrate the decisions that count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc        <= ACC_WIDTH'(128 << FRAC_WIDTH);
            acquire    <= 1'b1;
            have_last  <= 1'b0;
            last_early <= 1'b0;
            flight_new <= '0;
            flight_old <= '0;
            walk_shift <= '0;
        end else if (load) begin
            acc        <= {load_fine, {FRAC_WIDTH{1'b0}}};
            acquire    <= 1'b1;
            have_last  <= 1'b0;
            flight_new <= '0;
            flight_old <= '0;
            walk_shift <= load_walk ? 2'd3 : 2'd0;
        end else if (decide) begin
            acc        <= acc_next;
            have_last  <= 1'b1;
            last_early <= early;

            // A carry forgets the decision before it, so the first sign change
            // comes from the new code. Outside lock it starts whole-LSB steps again.
            if (carry_up || carry_down) begin
                have_last <= 1'b0;
                if (!carry_keep_steps) begin
                    acquire    <= 1'b1;
                    flight_new <= '0;
                    flight_old <= '0;
                    walk_shift <= '0;
                end
            end else if (acquire && sign_change && walk_shift != 0) begin
                walk_shift <= walk_shift - 2'd1;
                flight_new <= '0;
                flight_old <= '0;
            end else if (acquire && sign_change) begin
                acquire   <= 1'b0;
                flight_new <= '0;
                flight_old <= '0;
            end else if (acquire) begin
                flight_old <= flight_new;
                flight_new <= 7'(acc_next > acc ? int'(acc_next) - int'(acc) : int'(acc) - int'(acc_next));
            end
        end
    end

endmodule
