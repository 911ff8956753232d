// ==============================================================================
// model_test.sv    controller and model, settled levels to a file
// ==============================================================================
`timescale 1ns / 100ps

module ramp_model_test;

    localparam real PERIOD      = 50.0;
    localparam int  CYCLE_LIMIT = 40000;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [1:0]  mode = 2'd0;
    logic [5:0]  start_index = 6'd0;
    logic [2:0]  start_fraction = 3'd0;

    logic        cmp_out;
    logic        sr_reset, sr_preset;
    logic [63:0] sr_inject;
    logic [2:0]  fraction;
    logic [4:0]  trim;
    logic        cmp_sample, cmp_strobe, cmp_enable;
    logic        sample, busy, done;
    logic        trim_valid;
    logic [4:0]  trim_code;
    logic        range_fault;
    real         vp, vn, vd;

    always #(PERIOD / 2.0) clk = ~clk;

    ramp_controller controller (.*);

    ramp_model model (.*);

    // ------------------------------------------------------------------------
    // Host conversions
    // ------------------------------------------------------------------------
    int levels_file = 0;
    int levels      = 0;

    // The inject bus is one-hot in a pass, so its log2 is the injected unit
    function automatic int injected_unit(input logic [63:0] inject);
        return (inject == '0) ? -1 : $clog2(inject);
    endfunction

    // Read before the edge's own updates, so sample is the value of the cycle
    // before and vd the level the host converts.
    always @(posedge clk) begin
        if (rst_n && sample === 1'b1) begin
            levels++;
            if (levels_file != 0) begin
                $fwrite(levels_file, "%0d %0d %0d %.9e\n", injected_unit(sr_inject), fraction,
                        $countones(model.q), model.vd_at($realtime));
            end
        end
    end

    // ------------------------------------------------------------------------
    // Search decisions
    // ------------------------------------------------------------------------
    // Each strobe prints its trial code, the full scale less the nominal
    // threshold, and the decision that the controller takes at the next edge.
    int  strobes = 0;
    real margin;

    always @(posedge cmp_strobe) begin
        margin = model.vd_at($realtime) - model.v_held - model.threshold * model.vref;
        @(posedge clk);
        strobes++;
        $display("strobe %0d %0d %.9e %0d", strobes, trim, margin, cmp_out);
    end

    // With +hold_trim the model keeps that code from the end of its own
    // search, so its pass can be compared with a circuit that delivered it.
    int hold_trim = -1;

    always @(negedge cmp_strobe) begin
        if (hold_trim >= 0 && strobes == 6) force model.trim = 5'(hold_trim);
    end

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    initial begin
        string path;
        int    value, cycles;

        if ($value$plusargs("mode=%d", value)) mode = value;
        if ($value$plusargs("index=%d", value)) start_index = value;
        if ($value$plusargs("fraction=%d", value)) start_fraction = value;
        if ($value$plusargs("hold_trim=%d", value)) begin
            if (value < 0 || value > 31) $fatal(1, "model_test: hold_trim %0d is no trim code", value);
            hold_trim = value;
        end
        if ($value$plusargs("levels=%s", path)) begin
            levels_file = $fopen(path, "w");
            if (levels_file == 0) $fatal(1, "model_test: cannot write %s", path);
        end

        // Reset, released after a rising edge
        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // Rising edges from the one that takes start to the one that raises done
        @(negedge clk) start = 1'b1;
        @(posedge clk) cycles = 0;
        @(negedge clk) start = 1'b0;
        while (done !== 1'b1) begin
            @(posedge clk);
            #1;
            cycles++;
            if (cycles > CYCLE_LIMIT) begin
                $fatal(1, "model_test: no done within %0d cycles", CYCLE_LIMIT);
            end
        end

        if (levels_file != 0) $fclose(levels_file);
        $display("trim_code = %0d", trim_code);
        $display("range_fault = %0d", range_fault);
        $display("levels = %0d", levels);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
