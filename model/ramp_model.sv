// ==============================================================================
// ramp_model.sv    real-number model of the ramp core
// ==============================================================================
// The levels leave on real ports (vp, vn, vd), which Icarus passes between modules.
`timescale 1ns / 100ps

module ramp_model (
    input  logic        clk,
    input  logic        sr_reset,
    input  logic        sr_preset,
    input  logic [63:0] sr_inject,
    input  logic [2:0]  fraction,
    input  logic [4:0]  trim,
    input  logic        cmp_sample,
    input  logic        cmp_strobe,
    input  logic        cmp_enable,
    output logic        cmp_out,
    output real         vp,
    output real         vn,
    output real         vd
);

    localparam int UNITS     = 64;
    localparam int FRACTIONS = 3;
    localparam int TRIM_CODES = 32;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    real vdd;
    real r_p;
    real r_n;
    real lambda;
    real v_char;
    real trim_char;
    real vref;
    real threshold;
    real cmp_offset;
    real cmp_offset_slope;
    real iref_scale;
    real tau_fast;
    real tau_hold;
    real tau_float;
    real tau_slow;
    real slow_share;
    real step_delay;
    real cell_current     [0:UNITS-1];
    real fraction_current [0:FRACTIONS-1];
    real trim_total       [0:TRIM_CODES-1];
    bit  trim_measured = 1'b0;

    // Unit current against its value at t = 1, by design or as measured
    function automatic real trim_gain(input real code);
        if (trim_measured) return trim_total[int'(code)];
        return 0.75 + 0.5 * code / 31.0;
    endfunction

    // Nominal values
    task automatic set_nominal();
        vdd              = 1.8;
        r_p              = 5000.0;
        r_n              = 5000.0;
        lambda           = 0.0;
        v_char           = 1.54;
        trim_char        = 16.0;
        vref             = 1.0;
        threshold        = 1.031;
        cmp_offset       = 0.0;
        cmp_offset_slope = 0.0;
        iref_scale       = 1.0;
        tau_fast         = 0.0;
        tau_hold         = 0.0;
        tau_float        = 0.0;
        tau_slow         = 0.0;
        slow_share       = 0.0;
        step_delay       = 0.0;
        for (int i = 0; i < UNITS; i++) begin
            cell_current[i] = 1.69e-6 * trim_gain(16.0);
        end
        for (int b = 0; b < FRACTIONS; b++) begin
            fraction_current[b] = cell_current[0] / real'(8 >> b);
        end
    endtask

    // Parameter file
    initial begin : load
        string path, line, key, rest, name;
        real   value;
        int    file, fields, number;
        bit    known;
        bit    seen_cell     [0:UNITS-1];
        bit    seen_fraction [0:FRACTIONS-1];
        int    trims_seen;
        string given [$];

        set_nominal();

        if ($value$plusargs("params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $fatal(1, "ramp_model: cannot open %s", path);
            end
            for (int i = 0; i < UNITS; i++) seen_cell[i] = 1'b0;
            for (int b = 0; b < FRACTIONS; b++) seen_fraction[b] = 1'b0;
            number     = 0;
            trims_seen = 0;

            while ($fgets(line, file) > 0) begin
                number++;
                key    = "";
                rest   = "";
                fields = $sscanf(line, "%s %f %s", key, value, rest);
                if (fields <= 0 || key == "") begin
                    continue;
                end
                if (fields != 2) begin
                    $fatal(1, "ramp_model: %s line %0d: expected a key and one number", path, number);
                end
                foreach (given[k]) begin
                    if (given[k] == key) begin
                        $fatal(1, "ramp_model: %s line %0d: %s given twice", path, number, key);
                    end
                end
                given.push_back(key);

                // Icarus compares strings wrongly in a case statement, so the
                // keys are matched with an if chain.
                known = 1'b1;
                if      (key == "vdd")              vdd              = value;
                else if (key == "r_p")              r_p              = value;
                else if (key == "r_n")              r_n              = value;
                else if (key == "lambda")           lambda           = value;
                else if (key == "v_char")           v_char           = value;
                else if (key == "trim_char")        trim_char        = value;
                else if (key == "vref")             vref             = value;
                else if (key == "threshold")        threshold        = value;
                else if (key == "cmp_offset")       cmp_offset       = value;
                else if (key == "cmp_offset_slope") cmp_offset_slope = value;
                else if (key == "iref_scale")       iref_scale       = value;
                else if (key == "tau_fast")         tau_fast         = 1e9 * value;
                else if (key == "tau_hold")         tau_hold         = 1e9 * value;
                else if (key == "tau_float")        tau_float        = 1e9 * value;
                else if (key == "tau_slow")         tau_slow         = 1e9 * value;
                else if (key == "slow_share")       slow_share       = value;
                else if (key == "step_delay")       step_delay       = 1e9 * value;
                else                                known            = 1'b0;

                for (int i = 0; i < UNITS && !known; i++) begin
                    name = $sformatf("cell%0d", i);
                    if (key == name) begin
                        cell_current[i] = value;
                        seen_cell[i]    = 1'b1;
                        known           = 1'b1;
                    end
                end
                for (int b = 0; b < FRACTIONS && !known; b++) begin
                    name = $sformatf("frac%0d", b);
                    if (key == name) begin
                        fraction_current[b] = value;
                        seen_fraction[b]    = 1'b1;
                        known               = 1'b1;
                    end
                end
                for (int code = 0; code < TRIM_CODES && !known; code++) begin
                    name = $sformatf("trim%0d", code);
                    if (key == name) begin
                        trim_total[code] = value;
                        trims_seen++;
                        known            = 1'b1;
                    end
                end
                if (!known) begin
                    $fatal(1, "ramp_model: %s line %0d: unknown key %s", path, number, key);
                end
            end
            $fclose(file);

            for (int i = 0; i < UNITS; i++) begin
                if (!seen_cell[i]) $fatal(1, "ramp_model: %s has no cell%0d", path, i);
            end
            for (int b = 0; b < FRACTIONS; b++) begin
                if (!seen_fraction[b]) $fatal(1, "ramp_model: %s has no frac%0d", path, b);
            end

            // The trim law is given for every code or for none
            if (trims_seen == TRIM_CODES) begin
                trim_measured = 1'b1;
            end else if (trims_seen != 0) begin
                $fatal(1, "ramp_model: %s gives %0d of the %0d trim codes", path, trims_seen, TRIM_CODES);
            end
        end

        // Overrides for the range fault cases
        if ($value$plusargs("vref=%f", value)) vref = value;
        if ($value$plusargs("iref_scale=%f", value)) iref_scale = value;
    end

    // ------------------------------------------------------------------------
    // Shift-register ring
    // ------------------------------------------------------------------------
    logic [UNITS-1:0] q = '0;

    always @(negedge clk) begin
        q <= sr_reset  ? '0 :
             sr_preset ? '1 :
             sr_inject | {q[UNITS-2:0], q[UNITS-1]};
    end

    // ------------------------------------------------------------------------
    // Array, bias trim and loads
    // ------------------------------------------------------------------------
    // The cell currents are summed a byte of the ring at a time from tables
    // made once, because a 64-cell loop on every ring step makes a full test
    // several times slower in Icarus.
    real byte_sum [0:UNITS/8*256-1];
    real vp_static, vn_static;

    always @* begin : byte_tables
        real sum;
        for (int group = 0; group < UNITS / 8; group++) begin
            for (int pattern = 0; pattern < 256; pattern++) begin
                sum = 0.0;
                for (int bit_index = 0; bit_index < 8; bit_index++) begin
                    if (pattern[bit_index]) sum += cell_current[8 * group + bit_index];
                end
                byte_sum[256 * group + pattern] = sum;
            end
        end
    end

    always @* begin : levels
        real scale, sink_n, sink_p;
        logic [7:0] on;

        scale  = iref_scale * trim_gain(real'(trim)) / trim_gain(trim_char);
        sink_n = 0.0;
        sink_p = 0.0;
        for (int group = 0; group < UNITS / 8; group++) begin
            on      = q[8 * group +: 8];
            sink_n += byte_sum[256 * group + on];
            on      = ~on;
            sink_p += byte_sum[256 * group + on];
        end
        for (int b = 0; b < FRACTIONS; b++) begin
            if (fraction[b] === 1'b1) sink_n += fraction_current[b];
            else                      sink_p += fraction_current[b];
        end
        sink_n *= scale;
        sink_p *= scale;

        vn_static = (vdd - r_n * sink_n * (1.0 - lambda * v_char)) / (1.0 + r_n * sink_n * lambda);
        vp_static = (vdd - r_p * sink_p * (1.0 - lambda * v_char)) / (1.0 + r_p * sink_p * lambda);
    end

    // ------------------------------------------------------------------------
    // Output settling
    // ------------------------------------------------------------------------
    // With tau_fast at 0 the outputs are the static levels. Otherwise each
    // output follows its static level, delayed by step_delay, with a fast and a
    // slow first-order mode, and every step splits between the two by
    // slow_share. While the comparator is connected its capacitors slow the
    // fast mode to tau_hold with the top plates held and tau_float after their
    // release. Levels are read through level_p, level_n and vd_at at the
    // instant of use, because the ports are refreshed only at events.
    real vp_late, vn_late;
    real target_p = 0.0, fast_p = 0.0, slow_p = 0.0, since_p = 0.0;
    real target_n = 0.0, fast_n = 0.0, slow_n = 0.0, since_n = 0.0;
    real tau_now = 0.0;
    bit  started_p = 1'b0, started_n = 1'b0;

    function automatic real decay(input real amplitude, input real tau, input real age);
        if (tau <= 0.0) return 0.0;
        return amplitude * $exp(-age / tau);
    endfunction

    function automatic real level_p(input real at);
        if (tau_fast <= 0.0) return vp_static;
        return target_p + decay(fast_p, tau_now, at - since_p) + decay(slow_p, tau_slow, at - since_p);
    endfunction

    function automatic real level_n(input real at);
        if (tau_fast <= 0.0) return vn_static;
        return target_n + decay(fast_n, tau_now, at - since_n) + decay(slow_n, tau_slow, at - since_n);
    endfunction

    function automatic real fast_tau();
        if (cmp_enable !== 1'b1 || tau_hold <= 0.0 || tau_float <= 0.0) return tau_fast;
        return (cmp_sample === 1'b1) ? tau_hold : tau_float;
    endfunction

    // A new time constant starts from the present deviation
    always @(cmp_enable, cmp_sample) begin : retime
        real now;
        if (tau_fast > 0.0) begin
            now     = $realtime;
            fast_p  = decay(fast_p, tau_now, now - since_p);
            slow_p  = decay(slow_p, tau_slow, now - since_p);
            since_p = now;
            fast_n  = decay(fast_n, tau_now, now - since_n);
            slow_n  = decay(slow_n, tau_slow, now - since_n);
            since_n = now;
            tau_now = fast_tau();
        end
    end

    function automatic real vd_at(input real at);
        return level_p(at) - level_n(at);
    endfunction

    task automatic refresh();
        vp = level_p($realtime);
        vn = level_n($realtime);
        vd = vp - vn;
    endtask

    always @(vp_static, vn_static) begin
        if (tau_fast <= 0.0) begin
            refresh();
        end else begin
            vp_late <= #(step_delay) vp_static;
            vn_late <= #(step_delay) vn_static;
        end
    end

    // A step moves the target, and the output keeps its value at that instant
    task automatic step(inout real fast, inout real slow, inout real target, inout real since,
                        inout bit started, input real value);
        real now, age;
        now = $realtime;
        age = now - since;
        if (tau_now <= 0.0) tau_now = fast_tau();
        fast    = started ? decay(fast, tau_now, age) - (1.0 - slow_share) * (value - target) : 0.0;
        slow    = started ? decay(slow, tau_slow, age) - slow_share * (value - target) : 0.0;
        target  = value;
        since   = now;
        started = 1'b1;
    endtask

    always @(vp_late) begin
        step(fast_p, slow_p, target_p, since_p, started_p, vp_late);
        refresh();
    end

    always @(vn_late) begin
        step(fast_n, slow_n, target_n, since_n, started_n, vn_late);
        refresh();
    end

    always @(clk) begin
        if (tau_fast > 0.0) refresh();
    end

    // ------------------------------------------------------------------------
    // Range comparator
    // ------------------------------------------------------------------------
    // cmp_enable connects the comparator, which loads the outputs (see
    // Output settling) and starts a search with no decision before.
    real v_held = 0.0;

    initial cmp_out = 1'b0;

    always @(negedge cmp_sample) begin
        v_held = vd_at($realtime);
    end

    // The threshold error follows the full scale of the decision before, which
    // the top plates remember. The first decision of a search has none.
    real last_full_scale = 0.0;
    bit  has_last        = 1'b0;

    always @(posedge cmp_strobe) begin : decide
        real full_scale, offset;
        full_scale = vd_at($realtime) - v_held;
        offset     = cmp_offset;
        if (has_last) offset += cmp_offset_slope * (last_full_scale - threshold * vref);
        cmp_out         <= full_scale >= threshold * vref + offset;
        last_full_scale  = full_scale;
        has_last         = 1'b1;
    end

    always @(negedge cmp_enable) has_last = 1'b0;

endmodule
