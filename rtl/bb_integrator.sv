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
    logic [7:0]            flight_sum;
    logic [1:0]            walk_shift;

    // Candidate targets are formed from registers alone, so that the late
    // decision and detector inputs only select among them at the end.
    typedef logic signed [13:0] wide_t;

    wide_t                 step_size;
    wide_t                 take_back;
    wide_t                 k_up_scaled;
    wide_t                 k_down_scaled;
    wide_t                 floor_scaled;
    wide_t                 base;
    wide_t                 back;
    wide_t                 centre;
    wide_t                 target_up;
    wide_t                 target_down;
    wide_t                 target_back;
    logic                  use_back;
    logic [ACC_WIDTH-1:0]  acc_next;
    logic [ACC_WIDTH-1:0]  next_up;
    logic [ACC_WIDTH-1:0]  next_down;
    logic [ACC_WIDTH-1:0]  next_back;
    logic [ACC_WIDTH-1:0]  next_up_idle;
    logic [ACC_WIDTH-1:0]  next_down_idle;
    logic [6:0]            flight_up;
    logic [6:0]            flight_down;
    logic [7:0]            sum_up;
    logic [7:0]            sum_down;
    logic                  top_up, top_down, top_back;
    logic                  bottom_up, bottom_down, bottom_back;
    logic                  past_top;
    logic                  past_bottom;

    assign fine         = acc[ACC_WIDTH-1:FRAC_WIDTH];
    assign fine_next    = acc_next[ACC_WIDTH-1:FRAC_WIDTH];
    assign take_back    = wide_t'(flight_sum);
    assign centre       = wide_t'({fine, FRAC_WIDTH'(HALF_CODE)});
    assign k_up_scaled   = wide_t'(k_up) * WHOLE_STEP;
    assign k_down_scaled = wide_t'(k_down) * WHOLE_STEP;
    assign floor_scaled  = wide_t'(fine_floor) * WHOLE_STEP;

    // Saturate a target, or hand over past an end when a decision counts
    function automatic logic [ACC_WIDTH-1:0] settle(input wide_t target, input logic counts);
        if (counts && target > ACC_MAX && carry_up_ok)
            return ACC_WIDTH'(target - k_up_scaled);
        else if (counts && target < floor_scaled && carry_down_ok)
            return ACC_WIDTH'(target + k_down_scaled);
        else if (target < floor_scaled)
            return {fine_floor, {FRAC_WIDTH{1'b0}}};
        else if (target > ACC_MAX)
            return ACC_WIDTH'(ACC_MAX);
        else
            return ACC_WIDTH'(target);
    endfunction

    function automatic logic [6:0] distance(input logic [ACC_WIDTH-1:0] to);
        return 7'(to > acc ? int'(to) - int'(acc) : int'(acc) - int'(to));
    endfunction

    // Form every target the decision can choose
    always_comb begin
        base        = wide_t'(acc);
        step_size   = acquire ? wide_t'(WHOLE_STEP << walk_shift) : wide_t'(WHOLE_STEP >> frac_bits);
        target_up   = base + step_size;
        target_down = base - step_size;

        // At a sign change of the walk take back the steps still in flight and
        // halve the step. On the last one land in the middle of that code.
        // Landing on its lower end cost F = 3 up to eight decisions to leave the code.
        back        = (walk_shift != 0) ? base : centre;
        target_back = last_early ? back - take_back : back + take_back;

        top_up      = target_up > ACC_MAX;
        top_down    = target_down > ACC_MAX;
        top_back    = target_back > ACC_MAX;
        bottom_up   = target_up < floor_scaled;
        bottom_down = target_down < floor_scaled;
        bottom_back = target_back < floor_scaled;

        next_up        = settle(target_up, 1'b1);
        next_down      = settle(target_down, 1'b1);
        next_back      = settle(target_back, 1'b1);
        next_up_idle   = settle(target_up, 1'b0);
        next_down_idle = settle(target_down, 1'b0);
        flight_up      = distance(next_up);
        flight_down    = distance(next_down);
        sum_up         = 8'(flight_up) + 8'(flight_new);
        sum_down       = 8'(flight_down) + 8'(flight_new);
    end

    // Choose the step for this decision
    always_comb begin
        sign_change = decide && have_last && (early != last_early);
        settled     = acquire && sign_change && walk_shift == 0;
        use_back    = acquire && sign_change;

        past_top    = use_back ? top_back : early ? top_up : top_down;
        past_bottom = use_back ? bottom_back : early ? bottom_up : bottom_down;
        carry_up    = decide && past_top && carry_up_ok;
        carry_down  = decide && past_bottom && carry_down_ok;
        pinned      = decide && ((past_top && !carry_up_ok) || (past_bottom && !carry_down_ok));

        // Hand over to the next coarse code past an end, otherwise saturate
        if (!decide)
            acc_next = early ? next_up_idle : next_down_idle;
        else if (use_back)
            acc_next = next_back;
        else
            acc_next = early ? next_up : next_down;
    end

    // Load a start code, then integrate the decisions that count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc        <= ACC_WIDTH'(128 << FRAC_WIDTH);
            acquire    <= 1'b1;
            have_last  <= 1'b0;
            last_early <= 1'b0;
            flight_new <= '0;
            flight_sum <= '0;
            walk_shift <= '0;
        end else if (load) begin
            acc        <= {load_fine, {FRAC_WIDTH{1'b0}}};
            acquire    <= 1'b1;
            have_last  <= 1'b0;
            flight_new <= '0;
            flight_sum <= '0;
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
                    flight_sum <= '0;
                    walk_shift <= '0;
                end
            end else if (acquire && sign_change && walk_shift != 0) begin
                walk_shift <= walk_shift - 2'd1;
                flight_new <= '0;
                flight_sum <= '0;
            end else if (acquire && sign_change) begin
                acquire   <= 1'b0;
                flight_new <= '0;
                flight_sum <= '0;
            end else if (acquire) begin
                flight_new <= early ? flight_up : flight_down;
                flight_sum <= early ? sum_up : sum_down;
            end
        end
    end

endmodule
