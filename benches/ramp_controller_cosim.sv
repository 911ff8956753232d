// ==============================================================================
// ramp_controller_cosim.sv    controller wrapper for ngspice d_cosim
// ==============================================================================
// The d_cosim interface to Icarus passes at most 32 bits a port, so the inject
// bus crosses in two halves. Port order and bit order match the controller's.
`timescale 1ns / 100ps

module ramp_controller_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  mode,
    input  logic [5:0]  start_index,
    input  logic [2:0]  start_fraction,
    input  logic        cmp_out,
    output logic        sr_reset,
    output logic        sr_preset,
    output logic [31:0] sr_inject_high,
    output logic [31:0] sr_inject_low,
    output logic [2:0]  fraction,
    output logic [4:0]  trim,
    output logic        cmp_sample,
    output logic        cmp_strobe,
    output logic        cmp_enable,
    output logic        sample,
    output logic        busy,
    output logic        done,
    output logic        trim_valid,
    output logic [4:0]  trim_code,
    output logic        range_fault
);

    logic [63:0] sr_inject;

    assign sr_inject_high = sr_inject[63:32];
    assign sr_inject_low  = sr_inject[31:0];

    ramp_controller controller (
        .clk            (clk),
        .rst_n          (rst_n),
        .start          (start),
        .mode           (mode),
        .start_index    (start_index),
        .start_fraction (start_fraction),
        .cmp_out        (cmp_out),
        .sr_reset       (sr_reset),
        .sr_preset      (sr_preset),
        .sr_inject      (sr_inject),
        .fraction       (fraction),
        .trim           (trim),
        .cmp_sample     (cmp_sample),
        .cmp_strobe     (cmp_strobe),
        .cmp_enable     (cmp_enable),
        .sample         (sample),
        .busy           (busy),
        .done           (done),
        .trim_valid     (trim_valid),
        .trim_code      (trim_code),
        .range_fault    (range_fault)
    );

endmodule
