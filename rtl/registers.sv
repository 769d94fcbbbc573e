// Register block
`timescale 1ns/1ps

module registers (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,

    // Status and codes in use
    input  logic       lock,
    input  logic       lol,
    input  logic       cal_fail,
    input  logic       ref_lost,
    input  logic [1:0] cause,
    input  logic [2:0] state,
    input  logic [3:0] coarse,
    input  logic [7:0] fine,
    input  logic [7:0] k,

    // Control
    output logic       run,
    output logic       manual,
    output logic       hold,
    output logic [1:0] frac_bits,
    output logic       clear_lol,
    output logic [3:0] manual_coarse,
    output logic [7:0] manual_fine,
    output logic [7:0] manual_k,
    output logic [3:0] lock_window,
    output logic [3:0] lock_changes
);

    localparam logic [3:0] ADDR_CTRL    = 4'd0;
    localparam logic [3:0] ADDR_STATUS  = 4'd1;
    localparam logic [3:0] ADDR_COARSE  = 4'd2;
    localparam logic [3:0] ADDR_FINE    = 4'd3;
    localparam logic [3:0] ADDR_K       = 4'd4;
    localparam logic [3:0] ADDR_LOCKCFG = 4'd5;
    localparam logic [3:0] ADDR_CAUSE   = 4'd6;

    localparam int COARSE_MAX  = 14;
    localparam int K_MIN       = 16;
    localparam int K_MAX       = 240;
    localparam int WINDOW_MIN  = 4;
    localparam int CHANGES_MIN = 1;
    localparam int CHANGES_MAX = 8;

    // Fastest code: coarse 0 runs only from this fine code up
    localparam int FINE_FLOOR  = 8;

    logic       refused;
    logic       accept;
    logic [1:0] reserved_bits;
    logic [3:0] window_field;
    logic [3:0] changes_field;

    assign reserved_bits = wdata[7:6];
    assign window_field  = wdata[3:0];
    assign changes_field = wdata[7:4];

    // Check the write against its register's range
    always_comb begin
        case (addr)
            ADDR_CTRL:    accept = reserved_bits == 2'b00;
            ADDR_COARSE:  accept = int'(wdata) <= COARSE_MAX && (wdata != 0 || int'(manual_fine) >= FINE_FLOOR);
            ADDR_FINE:    accept = manual_coarse != 0 || int'(wdata) >= FINE_FLOOR;
            ADDR_K:       accept = int'(wdata) >= K_MIN && int'(wdata) <= K_MAX;
            ADDR_LOCKCFG: accept = int'(window_field) >= WINDOW_MIN
                                && int'(changes_field) >= CHANGES_MIN && int'(changes_field) <= CHANGES_MAX;
            default:      accept = 1'b0;
        endcase
    end

    // Write accepted values, flag refused ones
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run           <= 1'b0;
            manual        <= 1'b0;
            hold          <= 1'b0;
            frac_bits     <= 2'd2;
            clear_lol     <= 1'b0;
            manual_coarse <= 4'd8;
            manual_fine   <= 8'd128;
            manual_k      <= 8'd190;
            lock_window   <= 4'd6;
            lock_changes  <= 4'd1;
            refused       <= 1'b0;
        end else begin
            clear_lol <= 1'b0;
            if (we) begin
                refused <= !accept;
                if (accept)
                    case (addr)
                        ADDR_CTRL: begin
                            run       <= wdata[0];
                            manual    <= wdata[1];
                            hold      <= wdata[2];
                            frac_bits <= wdata[4:3];
                            clear_lol <= wdata[5];
                        end
                        ADDR_COARSE:  manual_coarse <= wdata[3:0];
                        ADDR_FINE:    manual_fine   <= wdata;
                        ADDR_K:       manual_k      <= wdata;
                        ADDR_LOCKCFG: {lock_changes, lock_window} <= wdata;
                        default: ;
                    endcase
            end
        end
    end

    // Read the addressed register
    always_comb begin
        case (addr)
            ADDR_CTRL:    rdata = {2'b00, 1'b0, frac_bits, hold, manual, run};
            ADDR_STATUS:  rdata = {state, refused, ref_lost, cal_fail, lol, lock};
            ADDR_COARSE:  rdata = {4'd0, coarse};
            ADDR_FINE:    rdata = fine;
            ADDR_K:       rdata = k;
            ADDR_LOCKCFG: rdata = {lock_changes, lock_window};
            ADDR_CAUSE:   rdata = {6'd0, cause};
            default:      rdata = 8'd0;
        endcase
    end

endmodule
