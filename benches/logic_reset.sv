// ==============================================================================
// logic_reset.sv    controller outputs known after reset
// ==============================================================================
`timescale 1ns / 100ps

module ramp_logic_reset_test;

    localparam real PERIOD = 50.0;

    // Inputs other than clk start unknown
    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n;
    logic        start;
    logic [1:0]  mode;
    logic [5:0]  start_index;
    logic [2:0]  start_fraction;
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

    always #(PERIOD / 2.0) if (clock_on) clk = ~clk;

    ramp_controller controller (.*);

    // ------------------------------------------------------------------------
    // Unknown output bits
    // ------------------------------------------------------------------------
    localparam int OUTPUT_BITS = 87;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;

    assign outputs = {sr_reset, sr_preset, sr_inject, fraction, trim, cmp_sample, cmp_strobe,
                      cmp_enable, sample, busy, done, trim_valid, trim_code, range_fault};

    task automatic look(input string when);
        logic [OUTPUT_BITS-1:0] now;
        now = '0;
        for (int i = 0; i < OUTPUT_BITS; i++) begin
            if ($isunknown(outputs[i])) now[i] = 1'b1;
        end
        if (now != '0) $display("unknown output bits %s: %b", when, now);
        unknown |= now;
    endtask

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------
    initial begin
        // Asynchronous assertion with the clock stopped
        #10 rst_n = 1'b0;
        #5 look("after asynchronous reset, no clock edge");

        clock_on = 1'b1;
        repeat (3) @(negedge clk);
        look("after three clocked cycles of reset");

        // Released after a rising edge, start low, other inputs left unknown
        start = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (5) begin
            @(negedge clk);
            look("after release with start low");
        end

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
