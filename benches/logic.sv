// ==============================================================================
// logic.sv    self-checking controller bench around the model
// ==============================================================================
`timescale 1ns / 100ps

module ramp_logic_test;

    localparam real PERIOD        = 50.0;
    localparam int  UNITS         = 64;
    localparam int  LEVELS        = 65;
    localparam int  VALID_CYCLES  = 40;
    localparam int  REPORT_LIMIT  = 30;

    localparam logic [1:0] MODE_FULL  = 2'd0;
    localparam logic [1:0] MODE_INDEX = 2'd1;
    localparam logic [1:0] MODE_PASS  = 2'd2;
    localparam logic [1:0] MODE_RANGE = 2'd3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [1:0]  mode = MODE_FULL;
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
    // Check bookkeeping
    // ------------------------------------------------------------------------
    int    failures    = 0;
    int    checks      = 0;
    string case_name   = "reset";
    int    pass_number = 0;
    int    conversion  = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= REPORT_LIMIT) begin
                $display("FAIL  %-24s %-36s at %0t ns, pass %0d, conversion %0d", case_name, what,
                         $time, pass_number, conversion);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Expected levels from the model's equations
    // ------------------------------------------------------------------------
    real prefix_current [0:UNITS];

    function automatic real trim_gain(input real code);
        return 0.75 + 0.5 * code / 31.0;
    endfunction

    function automatic real loaded_level(input real r, input real current);
        return (model.vdd - r * current * (1.0 - model.lambda * model.v_char)) /
               (1.0 + r * current * model.lambda);
    endfunction

    function automatic void sum_cells();
        prefix_current[0] = 0.0;
        for (int i = 0; i < UNITS; i++) begin
            prefix_current[i + 1] = prefix_current[i] + model.cell_current[i];
        end
    endfunction

    // Current of count cells from first, wrapping past unit 63
    function automatic real run_current(input int first, input int count);
        if (first + count <= UNITS) begin
            return prefix_current[first + count] - prefix_current[first];
        end
        return prefix_current[UNITS] - prefix_current[first] + prefix_current[first + count - UNITS];
    endfunction

    function automatic real expected_vd(input real on_current, input logic [2:0] code_fraction,
                                        input int code);
        real scale, sink_n, sink_p;
        scale  = model.iref_scale * trim_gain(real'(code)) / trim_gain(model.trim_char);
        sink_n = on_current;
        sink_p = prefix_current[UNITS] - on_current;
        for (int b = 0; b < 3; b++) begin
            if (code_fraction[b]) sink_n += model.fraction_current[b];
            else                  sink_p += model.fraction_current[b];
        end
        return loaded_level(model.r_p, scale * sink_p) - loaded_level(model.r_n, scale * sink_n);
    endfunction

    function automatic logic [63:0] run_mask(input int first, input int count);
        logic [127:0] run;
        run = ((128'd1 << count) - 128'd1) << first;
        return run[63:0] | run[127:64];
    endfunction

    // ------------------------------------------------------------------------
    // Expectations of the running case
    // ------------------------------------------------------------------------
    logic [1:0] expect_mode;
    int         expect_index;
    int         expect_fraction;
    int         expect_passes;
    int         expect_code;
    bit         expect_fault;

    function automatic int passes_of(input logic [1:0] run_mode);
        case (run_mode)
            MODE_FULL:  return UNITS * 8;
            MODE_INDEX: return 8;
            MODE_PASS:  return 1;
            default:    return 0;
        endcase
    endfunction

    // Smallest code whose full scale reaches the threshold, 31 when none does
    task automatic expect_search(input logic [2:0] search_fraction);
        real full_scale, limit;
        sum_cells();
        limit        = model.threshold * model.vref + model.cmp_offset;
        expect_code  = -1;
        for (int code = 0; code < 32 && expect_code < 0; code++) begin
            full_scale = expected_vd(prefix_current[UNITS], search_fraction, code) -
                         expected_vd(0.0, search_fraction, code);
            if (full_scale >= limit) expect_code = code;
        end
        expect_fault = (expect_code <= 0);
        if (expect_code < 0) expect_code = 31;
    endtask

    // ------------------------------------------------------------------------
    // Monitor
    // ------------------------------------------------------------------------
    // Read at the rising edge before its own updates, so every signal holds
    // its value of the cycle before. Conversion n of a pass (n = 1 to 65) sees
    // n - 1 cells on, because the ring clears at the falling edges of the
    // pass's first two cycles and the index unit turns on at the falling edge
    // before the second conversion.
    int          cycle = 0;
    bit          run_active = 1'b0;
    bit          start_before = 1'b0;
    bit          converting_before = 1'b0;
    bit          valid_before = 1'b0;
    bit          done_seen = 1'b0;
    bit          valid_seen = 1'b0;
    int          start_cycle;
    int          pass_index;
    int          pass_fraction;
    int          shown_on;
    int          shown_off;
    bit          busy_gap;
    bit          busy_with_done;
    bit          loose_comparator;
    bit          enable_in_pass;
    bit          trim_moved;

    task automatic clear_run();
        pass_number      = 0;
        conversion       = 0;
        shown_on         = -1;
        shown_off        = -1;
        busy_gap         = 1'b0;
        busy_with_done   = 1'b0;
        loose_comparator = 1'b0;
        enable_in_pass   = 1'b0;
        trim_moved       = 1'b0;
        valid_seen       = 1'b0;
        done_seen        = 1'b0;
    endtask

    always @(posedge clk) begin : monitor
        int  count;
        real level;

        cycle++;

        if (rst_n !== 1'b1) begin
            run_active        = 1'b0;
            converting_before = 1'b0;
            start_before      = 1'b0;
            valid_before      = 1'b0;
        end else begin
            // Start taken at this edge
            if (start === 1'b1 && !start_before) begin
                run_active  = 1'b1;
                start_cycle = cycle;
            end
            start_before = (start === 1'b1);

            // Interface rules of a run
            if (run_active && cycle > start_cycle) begin
                if (busy !== 1'b1 && done !== 1'b1) busy_gap = 1'b1;
            end
            if (busy === 1'b1 && done === 1'b1) busy_with_done = 1'b1;
            if ((cmp_sample === 1'b1 || cmp_strobe === 1'b1) && cmp_enable !== 1'b1) begin
                loose_comparator = 1'b1;
            end

            // Host conversions
            if (sample === 1'b1) begin
                if (!converting_before) begin
                    pass_number++;
                    conversion = 0;
                    case (expect_mode)
                        MODE_FULL: begin
                            pass_index    = (pass_number - 1) % UNITS;
                            pass_fraction = (pass_number - 1) / UNITS;
                        end
                        MODE_INDEX: begin
                            pass_index    = expect_index;
                            pass_fraction = pass_number - 1;
                        end
                        default: begin
                            pass_index    = expect_index;
                            pass_fraction = expect_fraction;
                        end
                    endcase
                    check(run_active && pass_number <= expect_passes, "pass beyond the mode");
                    check(sr_inject === (64'd1 << pass_index), "inject at the index point");
                end
                conversion++;
                count = conversion - 1;
                level = expected_vd(run_current(pass_index, count), 3'(pass_fraction), expect_code);

                check($countones(model.q) == count, "cells on");
                check(model.q === run_mask(pass_index, count), "run from the index point");
                check(fraction === 3'(pass_fraction), "fraction code");
                check(vd - level <= 1e-9 && level - vd <= 1e-9, "level");
                if (trim !== trim_code || trim_valid !== 1'b1) trim_moved = 1'b1;
                if (cmp_enable !== 1'b0) enable_in_pass = 1'b1;
            end else if (converting_before) begin
                check(conversion == LEVELS, "conversions in the pass");
            end
            converting_before = (sample === 1'b1);

            // Delivered code shown all off and all on before trim_valid
            if (run_active && busy === 1'b1 && trim_valid !== 1'b1) begin
                if (model.q === '1) shown_on = trim;
                if (model.q === '0) shown_off = trim;
            end

            if (run_active && trim_valid === 1'b1 && !valid_before) begin
                valid_seen = 1'b1;
                check(cycle - 1 - start_cycle <= VALID_CYCLES, "trim_valid within 40 cycles");
                check(trim_code === 5'(expect_code), "trim_code");
                check(range_fault === expect_fault, "range_fault");
                check(trim === trim_code, "trim at the delivered code");
                check(shown_on == expect_code && shown_off == expect_code, "delivered code shown");
            end
            valid_before = (trim_valid === 1'b1);

            // End of the run
            if (run_active && done === 1'b1) begin
                run_active = 1'b0;
                done_seen  = 1'b1;
                check(valid_seen, "trim_valid before done");
                check(pass_number == expect_passes, "passes of the mode");
                check(!converting_before, "pass open at done");
                check(busy === 1'b0, "busy low with done");
                check(!busy_gap, "busy from start to done");
                check(!busy_with_done, "busy and done apart");
                check(!loose_comparator, "comparator used only when enabled");
                check(!enable_in_pass, "comparator off in the passes");
                check(!trim_moved, "trim held in the passes");
            end
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer tasks
    // ------------------------------------------------------------------------
    task automatic check_reset_outputs();
        check(sr_reset === 1'b1, "sr_reset at reset");
        check(sr_preset === 1'b0, "sr_preset at reset");
        check(sr_inject === '0, "sr_inject at reset");
        check(fraction === 3'd0, "fraction at reset");
        check(trim === 5'd16, "trim at reset");
        check(cmp_sample === 1'b0, "cmp_sample at reset");
        check(cmp_strobe === 1'b0, "cmp_strobe at reset");
        check(cmp_enable === 1'b0, "cmp_enable at reset");
        check(sample === 1'b0, "sample at reset");
        check(busy === 1'b0, "busy at reset");
        check(done === 1'b0, "done at reset");
        check(trim_valid === 1'b0, "trim_valid at reset");
        check(trim_code === 5'd0, "trim_code at reset");
        check(range_fault === 1'b0, "range_fault at reset");
    endtask

    task automatic begin_case(input string name, input logic [1:0] run_mode, input int index,
                              input int code_fraction, input real vref, input real iref_scale);
        case_name        = name;
        model.vref       = vref;
        model.iref_scale = iref_scale;
        mode             = run_mode;
        start_index      = 6'(index);
        start_fraction   = 3'(code_fraction);
        expect_mode      = run_mode;
        expect_index     = index;
        expect_fraction  = code_fraction;
        expect_passes    = passes_of(run_mode);
        clear_run();

        // The search sees whatever fraction code the controller still drives
        @(negedge clk);
        expect_search(fraction);
        start = 1'b1;
    endtask

    // A run that never ends is a failure, and the controller is reset so
    // that the later cases still run.
    task automatic wait_done();
        int limit;
        limit = 36 + 66 * expect_passes + 200;
        for (int n = 0; n < limit && !done_seen; n++) @(posedge clk);
        #1;
        check(done_seen, "done within the time limit");
        if (!done_seen) begin
            $display("TIMEOUT %s: no done in %0d cycles", case_name, limit);
            start = 1'b0;
            @(negedge clk) rst_n = 1'b0;
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            repeat (2) @(negedge clk);
        end
    endtask

    task automatic run_case(input string name, input logic [1:0] run_mode, input int index,
                            input int code_fraction, input real vref, input real iref_scale);
        begin_case(name, run_mode, index, code_fraction, vref, iref_scale);
        @(negedge clk) start = 1'b0;
        wait_done();
        $display("%-24s trim_code %2d, range_fault %0d, passes %0d", case_name, trim_code,
                 range_fault, pass_number);
        if (done_seen) begin
            repeat (2) @(negedge clk);
            check(done === 1'b0 && busy === 1'b0, "idle after done");
            check(trim_valid === 1'b1 && trim_code === 5'(expect_code), "code held after done");
        end
        repeat (2) @(negedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // A bench that stops short of its figures must not read as a pass, so a
    // hang past twice the normal run time ends it with an error.
    initial begin
        #40ms;
        $fatal(1, "logic: bench still running at %0t", $time);
    end

    initial begin
        repeat (3) @(negedge clk);
        check_reset_outputs();
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check_reset_outputs();

        // Every mode, start_index and start_fraction ignored where unused
        run_case("full test",               MODE_FULL,  37, 5, 1.0, 1.0);
        run_case("one index",               MODE_INDEX, 40, 3, 1.0, 1.0);
        run_case("one pass",                MODE_PASS,  63, 7, 1.0, 1.0);
        run_case("one pass from 0",         MODE_PASS,   0, 2, 1.0, 1.0);
        run_case("range only",              MODE_RANGE, 12, 4, 1.0, 1.0);

        // Range faults
        run_case("missing reference",       MODE_PASS,  21, 1, 0.0, 1.0);
        run_case("missing IREF",            MODE_PASS,  22, 6, 1.0, 0.0);
        run_case("reference out of range",  MODE_PASS,  23, 0, 1.5, 1.0);
        run_case("REFP = REFN",             MODE_RANGE,  0, 0, 0.0, 1.0);

        // Ends of the trim range
        run_case("only code 31 reaches",    MODE_RANGE,  0, 0, 1.0, 0.765);
        run_case("code 1 lowest to reach",  MODE_RANGE,  0, 0, 1.0, 1.25);
        run_case("every code reaches",      MODE_RANGE,  0, 0, 1.0, 1.3);

        // start held high past done
        begin_case("start held", MODE_RANGE, 0, 0, 1.0, 1.0);
        wait_done();
        repeat (5) begin
            @(negedge clk);
            check(done === 1'b1 && busy === 1'b0, "done held while start is high");
        end
        start = 1'b0;
        repeat (2) @(negedge clk);
        check(done === 1'b0 && busy === 1'b0, "idle once start falls");

        // Unequal cells and output conductance
        for (int i = 0; i < UNITS; i++) begin
            model.cell_current[i] = model.cell_current[i] * (1.0 + 0.006 * ((7 * i) % 11 - 5));
        end
        model.lambda = 0.05;
        run_case("unequal cells",           MODE_INDEX, 50, 0, 1.0, 1.0);
        model.set_nominal();

        // Reset in the middle of a pass, then a clean start
        begin_case("reset in a pass", MODE_FULL, 0, 0, 1.0, 1.0);
        @(negedge clk) start = 1'b0;
        for (int n = 0; n < 400 && !(pass_number == 3 && conversion == 20) && !done_seen; n++) begin
            @(posedge clk);
        end
        check(pass_number == 3 && conversion == 20 && !done_seen, "reset in the fourth pass");
        #10 rst_n = 1'b0;
        #1 check_reset_outputs();
        repeat (3) @(negedge clk);
        check_reset_outputs();
        check(model.q === '0, "ring cleared in reset");
        rst_n = 1'b1;
        repeat (3) begin
            @(negedge clk);
            check_reset_outputs();
        end
        run_case("one pass after reset",    MODE_PASS,   5, 2, 1.0, 1.0);
        run_case("one index after reset",   MODE_INDEX, 50, 0, 1.0, 1.0);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
