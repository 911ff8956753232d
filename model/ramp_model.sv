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
    real iref_scale;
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
        vdd        = 1.8;
        r_p        = 5000.0;
        r_n        = 5000.0;
        lambda     = 0.0;
        v_char     = 1.54;
        trim_char  = 16.0;
        vref       = 1.0;
        threshold  = 1.031;
        cmp_offset = 0.0;
        iref_scale = 1.0;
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
                if      (key == "vdd")        vdd        = value;
                else if (key == "r_p")        r_p        = value;
                else if (key == "r_n")        r_n        = value;
                else if (key == "lambda")     lambda     = value;
                else if (key == "v_char")     v_char     = value;
                else if (key == "trim_char")  trim_char  = value;
                else if (key == "vref")       vref       = value;
                else if (key == "threshold")  threshold  = value;
                else if (key == "cmp_offset") cmp_offset = value;
                else if (key == "iref_scale") iref_scale = value;
                else                          known      = 1'b0;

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

        vn = (vdd - r_n * sink_n * (1.0 - lambda * v_char)) / (1.0 + r_n * sink_n * lambda);
        vp = (vdd - r_p * sink_p * (1.0 - lambda * v_char)) / (1.0 + r_p * sink_p * lambda);
        vd = vp - vn;
    end

    // ------------------------------------------------------------------------
    // Range comparator
    // ------------------------------------------------------------------------
    // cmp_enable only connects the comparator to the outputs, so the model,
    // which has no connection to break, leaves it unused.
    real v_held = 0.0;

    initial cmp_out = 1'b0;

    always @* begin
        if (cmp_sample === 1'b1) v_held = vd;
    end

    always @(posedge cmp_strobe) begin
        cmp_out <= (vd - v_held) >= threshold * vref + cmp_offset;
    end

endmodule
