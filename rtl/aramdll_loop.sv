// Loop logic top
`timescale 1ns/1ps

module aramdll_loop #(
    parameter int PRESET_COARSE = 8,
    parameter int PRESET_FINE   = 128,
    parameter int FRAC_BITS     = 2
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        injected,
    output logic [15:0] s,
    output logic [15:0] t,
    output logic [29:0] f,
    output logic        req,
    output logic        lock,
    output logic [3:0]  coarse,
    output logic [7:0]  fine
);

    logic [3:0]  preset_coarse;
    logic [7:0]  preset_fine;
    logic [1:0]  frac_bits;
    logic        injected_mid;

    // Refuse presets out of range
    if (PRESET_COARSE < 0 || PRESET_COARSE > 15) begin : coarse_range
        $error("aramdll_loop: PRESET_COARSE is outside 0..15");
    end
    if (PRESET_FINE < 0 || PRESET_FINE > 255) begin : fine_range
        $error("aramdll_loop: PRESET_FINE is outside 0..255");
    end
    if (FRAC_BITS < 0 || FRAC_BITS > 3) begin : frac_range
        $error("aramdll_loop: FRAC_BITS is outside 0..3");
    end

`ifdef SYNTHESIS
    assign preset_coarse = 4'(PRESET_COARSE);
    assign preset_fine   = 8'(PRESET_FINE);
    assign frac_bits     = 2'(FRAC_BITS);
`else
    // Read one preset, refusing anything but a decimal number in range
    task automatic read_preset(input string name, input int default_value,
                               input int max_value, output int value);
        string text;

        value = default_value;
        if (!$value$plusargs({name, "=%s"}, text))
            return;
        if (text.len() == 0 || text.len() > 3)
            $fatal(1, "aramdll_loop: +%s=%s is not a number in 0..%0d", name, text, max_value);
        for (int i = 0; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9")
                $fatal(1, "aramdll_loop: +%s=%s is not a number in 0..%0d", name, text, max_value);
        value = text.atoi();
        if (value > max_value)
            $fatal(1, "aramdll_loop: +%s=%s is outside 0..%0d", name, text, max_value);
    endtask

    // Take presets from plusargs at time 0, because the loop deck starts
    // from preset codes and cannot override parameters.
    initial begin
        int value;

        read_preset("coarse", PRESET_COARSE, 15, value);
        preset_coarse = 4'(value);
        read_preset("fine", PRESET_FINE, 255, value);
        preset_fine = 8'(value);
        read_preset("frac", FRAC_BITS, 3, value);
        frac_bits = 2'(value);

        $display("aramdll_loop: preset coarse %0d, fine %0d, F %0d",
                 preset_coarse, preset_fine, frac_bits);
    end
`endif

    // Hold the coarse code from the preset
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            coarse <= 4'd8;
        else if (!req)
            coarse <= preset_coarse;
    end

    bb_integrator integrator (
        .clk         (ref_clk),
        .rst_n       (rst_n),
        .early       (early),
        .preset_fine (preset_fine),
        .frac_bits   (frac_bits),
        .fine        (fine),
        .valid       (req)
    );

    // Sample injected mid-frame on the falling reference edge, because the
    // flag is cleared when the next window opens, shortly before the next
    // rising edge.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            injected_mid <= 1'b0;
        else
            injected_mid <= injected;
    end

    lock_detect detector (
        .clk      (ref_clk),
        .rst_n    (rst_n),
        .enable   (req),
        .early    (early),
        .injected (injected_mid),
        .fine     (fine),
        .lock     (lock)
    );

    st_encode encoder (
        .coarse (coarse),
        .fine   (fine),
        .s      (s),
        .t      (t),
        .f      (f)
    );

endmodule
