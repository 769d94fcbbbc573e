// aramdll real-number model
`timescale 1ns/1fs

module aramdll_model #(
    parameter string PARAMETERS = "aramdll_model.fit"
) (
    input  logic       ref_in,
    input  logic       rst_n,
    input  logic       stby,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       clk_out,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic [3:0] coarse,
    output logic [7:0] fine
);

    localparam int  COARSE_CODES = 16;
    localparam int  MAX_KNOTS    = 40;
    localparam int  HISTORY      = 4;
    localparam real NEVER        = 1.0e30;

    // Fitted parameters, times in ps
    real base_ps [COARSE_CODES];
    real span_ps [COARSE_CODES];
    int  knot_fine [MAX_KNOTS];
    real knot_shape [MAX_KNOTS];
    int  knots;
    real refbuf_delay_ps;
    real restart_delay_ps;
    real inject_delay_ps;
    real tap_lead_ps;
    real ringbuf_delay_ps;
    real divider_delay_ps;
    real outbuf_delay_ps;
    real window_timeout_ps;
    real restart_stretch_ps = 0.0;
    real inject_stretch_ps = 0.0;
    real detector_offset_ps;
    real detector_delay_ps;
    int  detector_sign;
    bit  fitted = 1'b0;

    // Logic pins
    logic        ref_clk = 1'b0;
    logic        early = 1'b1;
    logic        injected = 1'b0;
    logic        ring_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic [3:0]  q = 4'b1000;
    logic        core_rst_n;
    logic        run_req;
    logic        inj_en;
    logic        req;
    logic [15:0] s;
    logic [15:0] t;
    logic [29:0] f;

    // Ring state
    logic        osc = 1'b0;
    logic        running = 1'b0;
    bit          window_lost = 1'b0;
    int          count = 7;
    int          line_coarse = 8;
    int          line_fine = 128;
    logic [1:0]  req_sync = 2'b00;
    logic [1:0]  run_sync = 2'b00;

    // Tap edges, as fall and rise times in ns, newest last
    real tap_fall [HISTORY];
    real tap_rise [HISTORY];

    // Trace and assertion counts
    int trace = 0;
    int assertion_failures = 0;

    aramdll_logic logic_core (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .stby       (stby),
        .reg_we     (reg_we),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .early      (early),
        .injected   (injected),
        .ring_clk   (ring_clk),
        .div_clk    (div_clk),
        .q          (q),
        .reg_rdata  (reg_rdata),
        .core_rst_n (core_rst_n),
        .run_req    (run_req),
        .inj_en     (inj_en),
        .req        (req),
        .s          (s),
        .t          (t),
        .f          (f),
        .lock       (lock),
        .lol        (lol),
        .cal_fail   (cal_fail),
        .coarse     (coarse),
        .fine       (fine)
    );

    // Read the fit
    function automatic void refuse(input string path, input int line_number, input string message);
        $fatal(1, "aramdll_model: %s line %0d: %s", path, line_number, message);
    endfunction

    string seen [$];

    function automatic bit seen_before(input string name);
        foreach (seen[i])
            if (seen[i] == name)
                return 1'b1;
        return 1'b0;
    endfunction

    task automatic read_parameters(input string path);
        int    file;
        int    line_number;
        int    items;
        int    index;
        int    fine_value;
        real   value;
        real   second;
        string line;
        string key;
        string extra;
        string needed [$];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "aramdll_model: cannot open the fit %s", path);
        knots = 0;
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            if ($sscanf(line, "%s", key) != 1 || key[0] == "#")
                continue;
            extra = "";
            if (key == "coarse") begin
                items = $sscanf(line, "%s %d %f %f %s", key, index, value, second, extra);
                if (items != 4)
                    refuse(path, line_number, "coarse takes a code, a base and a span in ps");
                if (index < 0 || index >= COARSE_CODES)
                    refuse(path, line_number, $sformatf("coarse code %0d is out of range", index));
                if (!(value > 0.0) || !(second > 0.0) || value > 1.0e6 || second > 1.0e6)
                    refuse(path, line_number, "base and span must be positive");
                base_ps[index] = value;
                span_ps[index] = second;
                seen.push_back($sformatf("coarse %0d", index));
            end else if (key == "knot") begin
                items = $sscanf(line, "%s %d %f %s", key, fine_value, value, extra);
                if (items != 3)
                    refuse(path, line_number, "knot takes a fine code and a share of the span");
                if (knots == MAX_KNOTS)
                    refuse(path, line_number, "too many knots");
                if (fine_value < 0 || fine_value > 255 || !(value >= 0.0) || value > 1.0)
                    refuse(path, line_number, "knot is out of range");
                if (knots > 0 && (fine_value <= knot_fine[knots-1] || value <= knot_shape[knots-1]))
                    refuse(path, line_number, "knots must rise in fine code and share");
                knot_fine[knots]  = fine_value;
                knot_shape[knots] = value;
                knots++;
            end else begin
                items = $sscanf(line, "%s %f %s", key, value, extra);
                if (items != 2)
                    refuse(path, line_number, $sformatf("%s takes one number", key));
                if (value != value || value > 1.0e6 || value < -1.0e6)
                    refuse(path, line_number, $sformatf("%s is not a finite number", key));
                if (key == "refbuf_delay_ps")         refbuf_delay_ps    = value;
                else if (key == "restart_delay_ps")   restart_delay_ps   = value;
                else if (key == "inject_delay_ps")    inject_delay_ps    = value;
                else if (key == "tap_lead_ps")        tap_lead_ps        = value;
                else if (key == "ringbuf_delay_ps")   ringbuf_delay_ps   = value;
                else if (key == "divider_delay_ps")   divider_delay_ps   = value;
                else if (key == "outbuf_delay_ps")    outbuf_delay_ps    = value;
                else if (key == "window_timeout_ps")  window_timeout_ps  = value;
                else if (key == "detector_offset_ps") detector_offset_ps = value;
                else if (key == "restart_stretch_ps") restart_stretch_ps = value;
                else if (key == "inject_stretch_ps")  inject_stretch_ps  = value;
                else if (key == "detector_delay_ps")  detector_delay_ps  = value;
                else if (key == "detector_sign") begin
                    if (value != 1.0 && value != -1.0)
                        refuse(path, line_number, "detector_sign must be 1 or -1");
                    detector_sign = int'(value);
                end else
                    refuse(path, line_number, $sformatf("unknown key %s", key));
                if (key != "detector_offset_ps" && key != "detector_sign" && key != "restart_stretch_ps"
                        && key != "inject_stretch_ps" && value < 0.0)
                    refuse(path, line_number, $sformatf("%s must not be negative", key));
            end
            if (key != "coarse" && key != "knot") begin
                if (seen_before(key))
                    refuse(path, line_number, $sformatf("%s is given twice", key));
                seen.push_back(key);
            end
        end
        $fclose(file);

        // Check that nothing is missing
        needed.push_back("refbuf_delay_ps");
        needed.push_back("restart_delay_ps");
        needed.push_back("inject_delay_ps");
        needed.push_back("tap_lead_ps");
        needed.push_back("ringbuf_delay_ps");
        needed.push_back("divider_delay_ps");
        needed.push_back("outbuf_delay_ps");
        needed.push_back("window_timeout_ps");
        needed.push_back("detector_offset_ps");
        needed.push_back("detector_delay_ps");
        needed.push_back("detector_sign");
        for (int i = 0; i < COARSE_CODES; i++)
            needed.push_back($sformatf("coarse %0d", i));
        foreach (needed[i])
            if (!seen_before(needed[i]))
                $fatal(1, "aramdll_model: %s gives no %s", path, needed[i]);
        if (knots < 2 || knot_fine[0] != 0 || knot_fine[knots-1] != 255
                || knot_shape[0] != 0.0 || knot_shape[knots-1] != 1.0)
            $fatal(1, "aramdll_model: %s must give knots from fine 0 (share 0) to fine 255 (share 1)", path);
    endtask

    initial begin
        string path;
        string trace_path;

        if (!$value$plusargs("aramdll_fit=%s", path))
            path = PARAMETERS;
        read_parameters(path);
        if ($value$plusargs("aramdll_trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0)
                $fatal(1, "aramdll_model: cannot write the trace %s", trace_path);
        end
        for (int i = 0; i < HISTORY; i++) begin
            tap_fall[i] = -NEVER;
            tap_rise[i] = NEVER;
        end
        $display("aramdll_model: fit %s, period %.1f ps at (8, 128)", path, period_ps(8, 128));
        fitted = 1'b1;
    end

    // Line period from the code
    function automatic real period_ps(input int code_coarse, input int code_fine);
        real share;

        share = 1.0;
        for (int k = 1; k < knots; k++)
            if (code_fine <= knot_fine[k]) begin
                share = knot_shape[k-1] + (knot_shape[k] - knot_shape[k-1])
                      * real'(code_fine - knot_fine[k-1]) / real'(knot_fine[k] - knot_fine[k-1]);
                break;
            end
        return base_ps[code_coarse] + span_ps[code_coarse] * share;
    endfunction

    // Decode the retiming flops into the code the line runs at: 256 coarse + fine, or -1 if illegal
    function automatic int line_code(input logic [15:0] s_bits, input logic [15:0] t_bits,
                                     input logic [29:0] f_bits);
        int code_coarse;
        int code_fine;

        code_coarse = -1;
        for (int i = 0; i < COARSE_CODES; i++)
            if ({s_bits[i], t_bits[i]} != 2'b01) begin
                code_coarse = i;
                break;
            end
        code_fine = $countones(f_bits[14:0]) + 16 * $countones(f_bits[29:15]);
        if (code_coarse < 0 || {s_bits[code_coarse], t_bits[code_coarse]} != 2'b10)
            return -1;
        if (code_coarse < COARSE_CODES - 1 && {s_bits[code_coarse+1], t_bits[code_coarse+1]} != 2'b11)
            return -1;
        for (int i = 1; i < 15; i++)
            if ((f_bits[i] && !f_bits[i-1]) || (f_bits[15+i] && !f_bits[14+i]))
                return -1;
        return 256 * code_coarse + code_fine;
    endfunction

    function automatic logic [3:0] johnson(input int value);
        case (value)
            0: return 4'b0000;
            1: return 4'b0001;
            2: return 4'b0011;
            3: return 4'b0111;
            4: return 4'b1111;
            5: return 4'b1110;
            6: return 4'b1100;
            default: return 4'b1000;
        endcase
    endfunction

    function automatic real now_ns();
        return $realtime;
    endfunction

    // Note a tap edge: the fall comes tap_lead before the osc rise that it causes
    function automatic void push_tap_fall(input real fall_ns);
        for (int i = 0; i < HISTORY - 1; i++) begin
            tap_fall[i] = tap_fall[i+1];
            tap_rise[i] = tap_rise[i+1];
        end
        tap_fall[HISTORY-1] = fall_ns;
        tap_rise[HISTORY-1] = NEVER;
        if (trace != 0)
            $fdisplay(trace, "tap %.6f", fall_ns);
    endfunction

    // Reference buffer
    always @(ref_in)
        ref_clk <= #(refbuf_delay_ps / 1000.0) ref_in;

    always @(posedge ref_clk)
        if (trace != 0)
            $fdisplay(trace, "ref %.6f", now_ns());

    // Ring buffer, divider outputs and output buffer
    always @(osc)
        ring_clk <= #(ringbuf_delay_ps / 1000.0) osc;

    always @(ring_clk)
        clk_out <= #(outbuf_delay_ps / 1000.0) ring_clk;

    // Trace clk_out rises for the jitter figure
    always @(posedge clk_out)
        if (trace != 0)
            $fdisplay(trace, "out %.6f", now_ns());

    // Detector: early is the tap level at the reference edge plus the offset
    always @(posedge ref_clk) begin : detector
        real at_ns;
        real settle_ns;
        bit  tap_low;

        at_ns = now_ns() + detector_offset_ps / 1000.0;
        if (detector_offset_ps > 0.0)
            #(detector_offset_ps / 1000.0);
        tap_low = !running;
        for (int i = 0; i < HISTORY; i++)
            if (at_ns >= tap_fall[i] && at_ns < tap_rise[i])
                tap_low = 1'b1;
        if (detector_sign < 0)
            tap_low = !tap_low;
        settle_ns = (detector_delay_ps - (detector_offset_ps > 0.0 ? detector_offset_ps : 0.0)) / 1000.0;
        early <= #(settle_ns > 0.0 ? settle_ns : 0.0) tap_low;
    end

    // Ring: line, multiplexer, divider and retiming flops
    always begin : ring
        real start_ns;
        real rise_ns;
        real period_ns;
        real own_ns;
        real release_ns;
        real high_ns;
        real stretch_ns;
        bit  by_reference;
        bit  shut;
        bit  stop;
        int  new_code;
        int  new_coarse;
        int  new_fine;
        logic [3:0] phase;

        // Stopped: osc low, divider at count 7, sel high when injection is on
        running     = 1'b0;
        window_lost = 1'b0;
        count    = 7;
        q       <= #(divider_delay_ps / 1000.0) johnson(7);
        div_clk <= #(divider_delay_ps / 1000.0) 1'b0;
        wait (fitted && core_rst_n && run_req);

        // Start on the next reference edge with the window armed, else at once
        if (inj_en)
            @(posedge ref_clk);
        start_ns = now_ns() + restart_delay_ps / 1000.0;
        #(restart_delay_ps / 1000.0);
        if (trace != 0)
            $fdisplay(trace, "start %.6f %0d", start_ns, inj_en);
        running    = 1'b1;
        run_sync   = 2'b11;
        rise_ns    = start_ns;
        stop       = 1'b0;
        stretch_ns = restart_stretch_ps / 1000.0;

        while (!stop) begin
            // Rising edge: count, load at count 4, synchronise req and the stop
            osc   = 1'b1;
            count = (count + 1) % 8;
            phase = johnson(count);
            q       <= #((ringbuf_delay_ps + divider_delay_ps) / 1000.0) phase;
            div_clk <= #((ringbuf_delay_ps + divider_delay_ps) / 1000.0) !phase[3];
            if (count == 4 && req_sync[1]) begin
                new_code = line_code(s, t, f);
                new_coarse = new_code / 256;
                new_fine = new_code % 256;
                if (new_code < 0) begin
                    assertion_failures++;
                    $error("aramdll_model: illegal code s %h t %h f %h at %.3f ns", s, t, f, now_ns());
                end else begin
                    if (new_coarse != line_coarse)
                        check_coarse_step(line_coarse, line_fine, new_coarse, new_fine);
                    if (trace != 0 && (new_coarse != line_coarse || new_fine != line_fine))
                        $fdisplay(trace, "code %.6f %0d %0d", now_ns(), new_coarse, new_fine);
                    line_coarse = new_coarse;
                    line_fine   = new_fine;
                end
            end
            req_sync = {req_sync[0], req};
            run_sync = {run_sync[0], run_req && core_rst_n};
            // Stretch the first high phase after a start or an injection, as measured
            period_ns = period_ps(line_coarse, line_fine) / 1000.0;
            high_ns = period_ns / 2.0 + stretch_ns;
            if (high_ns < period_ns / 10.0)
                high_ns = period_ns / 10.0;
            stretch_ns = 0.0;
            own_ns = rise_ns + period_ns / 2.0 + high_ns;
            tap_rise[HISTORY-1] = rise_ns + period_ns / 2.0 - tap_lead_ps / 1000.0;
            push_tap_fall(own_ns - tap_lead_ps / 1000.0);

            // Falling edge, and the stop after a whole pulse
            #(high_ns);
            osc = 1'b0;
            if (!run_sync[1] || !core_rst_n) begin
                stop = 1'b1;
                if (trace != 0)
                    $fdisplay(trace, "stop %.6f", now_ns());
                continue;
            end

            // Window in count 7: the reference edge replaces the own edge. The
            // window opens only while ref_clk is low, so with ref_clk already
            // high the own edge passes on time and injected stays low. With no
            // reference edge the window lets the own edge go window_timeout
            // late, and no window opens again until the ring has stopped.
            by_reference = 1'b0;
            release_ns = own_ns;
            if (count == 7 && inj_en && !window_lost) begin
                injected <= #0.03 1'b0;
                shut = ref_clk;
                if (!shut && own_ns + window_timeout_ps / 1000.0 > now_ns()) begin
                    fork : window
                        begin
                            @(posedge ref_clk);
                            by_reference = 1'b1;
                            disable window;
                        end
                        begin
                            #(own_ns + window_timeout_ps / 1000.0 - now_ns());
                            disable window;
                        end
                    join
                end
                if (by_reference) begin
                    release_ns = now_ns() + inject_delay_ps / 1000.0;
                    stretch_ns = inject_stretch_ps / 1000.0;
                    injected <= #0.03 1'b1;
                end else if (!shut) begin
                    release_ns = own_ns + window_timeout_ps / 1000.0;
                    if (release_ns < now_ns())
                        release_ns = now_ns();
                    window_lost = 1'b1;
                end
                if (trace != 0)
                    $fdisplay(trace, "frame %.6f %.6f %0d", start_ns, own_ns, by_reference);
                start_ns = release_ns;
            end else if (count == 7) begin
                start_ns = release_ns;
            end
            #(release_ns - now_ns());
            rise_ns = release_ns;
        end
    end

    // Reset of div8 and st_retime while the ring is stopped
    always @(negedge core_rst_n or posedge fitted)
        if (fitted && !core_rst_n) begin
            line_coarse = 8;
            line_fine   = 128;
            req_sync    = 2'b00;
            if (trace != 0)
                $fdisplay(trace, "code %.6f %0d %0d", now_ns(), line_coarse, line_fine);
        end

    // Assertion: no output pulse under 40% of the period on a coarse step.
    // The code loads on a rising edge, so the low phase before it ran at the old
    // period and every phase after it at the new one. That low phase is judged
    // against its fall-to-fall cycle, half old and half new period.
    function automatic void check_coarse_step(input int old_coarse, input int old_fine,
                                              input int new_coarse, input int new_fine);
        real old_ps;
        real new_ps;
        real cycle_ps;

        old_ps = period_ps(old_coarse, old_fine);
        new_ps = period_ps(new_coarse, new_fine);
        cycle_ps = old_ps / 2.0 + new_ps / 2.0;
        if (old_ps / 2.0 < 0.4 * cycle_ps) begin
            assertion_failures++;
            $error("aramdll_model: coarse step (%0d, %0d) to (%0d, %0d) at %.3f ns gives a %.0f ps pulse in a %.0f ps cycle",
                   old_coarse, old_fine, new_coarse, new_fine, now_ns(), old_ps / 2.0, cycle_ps);
        end
    endfunction

    // Assertion: standby keeps every code. The code held when the ring stops
    // in standby must still be there when stby falls, and at the restart after
    // it unless the logic reset the retiming flops for a new search.
    int  standby_coarse;
    int  standby_fine;
    bit  held = 1'b0;
    bit  woken = 1'b0;

    always @(negedge running)
        if (stby) begin
            standby_coarse = line_coarse;
            standby_fine   = line_fine;
            held           = 1'b1;
            woken          = 1'b0;
        end

    always @(negedge stby)
        if (held) begin
            held  = 1'b0;
            woken = 1'b1;
            check_kept("stby fell");
        end

    always @(negedge core_rst_n)
        woken = 1'b0;

    always @(posedge running)
        if (woken) begin
            woken = 1'b0;
            check_kept("the ring restarted");
        end

    function automatic void check_kept(input string moment);
        if (line_coarse != standby_coarse || line_fine != standby_fine) begin
            assertion_failures++;
            $error("aramdll_model: standby held (%0d, %0d) but %s at (%0d, %0d) at %.3f ns",
                   standby_coarse, standby_fine, moment, line_coarse, line_fine, now_ns());
        end
    endfunction

    // Assertion: tracking bandwidth under a tenth of the reference. In lock the
    // fine code may move at most 5 LSB in 8 decisions, the slew that tracks a
    // one-LSB period modulation at 2 pi / 10 radians a reference cycle. The
    // decision that hands over to another coarse code is left out, because
    // its jump by K is not a slew.
    int recent_step [7];
    int decisions_in_lock = 0;
    int last_coarse;
    int last_fine;
    int moved;

    always @(posedge ref_clk) begin
        if (lock && running) begin
            for (int i = 6; i > 0; i--)
                recent_step[i] = recent_step[i-1];
            recent_step[0] = (decisions_in_lock > 0 && line_coarse == last_coarse) ? line_fine - last_fine : 0;
            last_coarse = line_coarse;
            last_fine   = line_fine;
            moved = 0;
            foreach (recent_step[i])
                moved += recent_step[i];
            if (decisions_in_lock < 8)
                decisions_in_lock++;
            else if (moved > 5 || moved < -5) begin
                assertion_failures++;
                $error("aramdll_model: fine code moved by %0d in 8 locked decisions at %.3f ns",
                       moved, now_ns());
            end
        end else begin
            decisions_in_lock = 0;
        end
    end

    // Trace the flags
    always @(lock)     if (trace != 0) $fdisplay(trace, "lock %.6f %0d", now_ns(), lock);
    always @(lol)      if (trace != 0) $fdisplay(trace, "lol %.6f %0d", now_ns(), lol);
    always @(cal_fail) if (trace != 0) $fdisplay(trace, "cal_fail %.6f %0d", now_ns(), cal_fail);
    always @(stby)     if (trace != 0) $fdisplay(trace, "stby %.6f %0d", now_ns(), stby);
    always @(rst_n)    if (trace != 0) $fdisplay(trace, "rst_n %.6f %0d", now_ns(), rst_n);

    final
        if (trace != 0) begin
            $fdisplay(trace, "assertions %0d", assertion_failures);
            $fclose(trace);
        end

endmodule
