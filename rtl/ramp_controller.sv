// ==============================================================================
// ramp_controller.sv    range search and pass sequencer
// ==============================================================================
`timescale 1ns / 100ps

module ramp_controller (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [1:0]  mode,
    input  logic [5:0]  start_index,
    input  logic [2:0]  start_fraction,
    input  logic        cmp_out,
    output logic        sr_reset,
    output logic        sr_preset,
    output logic [63:0] sr_inject,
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

    // ------------------------------------------------------------------------
    // Modes and timing
    // ------------------------------------------------------------------------
    localparam logic [1:0] MODE_FULL  = 2'd0;
    localparam logic [1:0] MODE_INDEX = 2'd1;
    localparam logic [1:0] MODE_PASS  = 2'd2;
    localparam logic [1:0] MODE_RANGE = 2'd3;

    localparam logic [4:0] RESET_CODE   = 5'd16;
    localparam int         DECISIONS    = 6;
    localparam int         PHASES       = 5;
    localparam int         PASS_CYCLES  = 66;
    localparam int         SHOW_CYCLES  = 4;

    typedef enum logic [2:0] {
        IDLE,
        HOLD,
        SEARCH,
        SHOW,
        PASS,
        FINISH
    } state_t;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    state_t     state,      state_next;
    logic [1:0] mode_q,     mode_next;
    logic [2:0] phase,      phase_next;
    logic [2:0] decision,   decision_next;
    logic [4:0] trial,      trial_next;
    logic [4:0] below,      below_next;
    logic [4:0] code,       code_next;
    logic       fault,      fault_next;
    logic       valid,      valid_next;
    logic [6:0] cycle,      cycle_next;
    logic [5:0] index,      index_next;
    logic [2:0] frac,       frac_next;
    logic [2:0] frac_out,   frac_out_next;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    always_comb begin
        state_next    = state;
        mode_next     = mode_q;
        phase_next    = phase;
        decision_next = decision;
        trial_next    = trial;
        below_next    = below;
        code_next     = code;
        fault_next    = fault;
        valid_next    = valid;
        cycle_next    = cycle;
        index_next    = index;
        frac_next     = frac;
        frac_out_next = frac_out;

        case (state)
            IDLE: begin
                if (start) begin
                    state_next    = HOLD;
                    mode_next     = mode;
                    cycle_next    = '0;
                    code_next     = RESET_CODE;
                    trial_next    = RESET_CODE;
                    below_next    = '0;
                    fault_next    = 1'b0;
                    valid_next    = 1'b0;
                    index_next    = (mode == MODE_FULL) ? 6'd0 : start_index;
                    frac_next     = (mode == MODE_PASS) ? start_fraction : 3'd0;
                end
            end

            HOLD: begin
                cycle_next = cycle + 7'd1;
                if (cycle == 7'd1) begin
                    state_next    = SEARCH;
                    decision_next = '0;
                    phase_next    = '0;
                    trial_next    = RESET_CODE;
                end
            end

            SEARCH: begin
                phase_next = phase + 3'd1;
                if (phase == 3'(PHASES - 1)) begin
                    phase_next    = '0;
                    decision_next = decision + 3'd1;

                    // Successive approximation of the largest code below the threshold
                    if (decision < 3'(DECISIONS - 2)) begin
                        if (!cmp_out) begin
                            below_next = trial;
                        end
                        trial_next = (cmp_out ? below : trial) | (5'd8 >> decision);
                    end else if (decision == 3'(DECISIONS - 2)) begin
                        if (!cmp_out) begin
                            below_next = trial;
                        end
                        if (!cmp_out && trial == 5'd31) begin
                            trial_next = 5'd31;
                        end else if (cmp_out && below == 5'd0) begin
                            trial_next = 5'd0;
                        end else begin
                            trial_next = (cmp_out ? below : trial) + 5'd1;
                        end
                    end else begin
                        // Confirming decision: code 0 is tried only when every trial reached
                        // the threshold, and code 31 is tried again when none did.
                        if (trial == 5'd0) begin
                            code_next  = cmp_out ? 5'd0 : 5'd1;
                            fault_next = cmp_out;
                        end else if (cmp_out) begin
                            code_next  = trial;
                            fault_next = 1'b0;
                        end else begin
                            code_next  = (trial == 5'd31) ? 5'd31 : trial + 5'd1;
                            fault_next = (trial == 5'd31);
                        end
                        cycle_next = '0;
                        state_next = SHOW;
                    end
                end
            end

            // The delivered code can be one above the last trial, so its own
            // all-off and all-on levels are shown before it is declared valid.
            SHOW: begin
                cycle_next = cycle + 7'd1;
                if (cycle == 7'(SHOW_CYCLES - 1)) begin
                    valid_next = 1'b1;
                    cycle_next = '0;
                    if (mode_q == MODE_RANGE) begin
                        state_next = FINISH;
                    end else begin
                        state_next = PASS;
                    end
                end
            end

            PASS: begin
                cycle_next = cycle + 7'd1;
                if (cycle == 7'd0) begin
                    frac_out_next = frac;
                end
                if (cycle == 7'(PASS_CYCLES - 1)) begin
                    cycle_next = '0;
                    case (mode_q)
                        MODE_FULL: begin
                            index_next = index + 6'd1;
                            if (index == 6'd63) begin
                                frac_next = frac + 3'd1;
                                if (frac == 3'd7) begin
                                    state_next = FINISH;
                                end
                            end
                        end
                        MODE_INDEX: begin
                            frac_next = frac + 3'd1;
                            if (frac == 3'd7) begin
                                state_next = FINISH;
                            end
                        end
                        default: begin
                            state_next = FINISH;
                        end
                    endcase
                end
            end

            FINISH: begin
                if (!start) begin
                    state_next = IDLE;
                end
            end

            default: begin
                state_next = IDLE;
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= IDLE;
            mode_q   <= MODE_FULL;
            phase    <= '0;
            decision <= '0;
            trial    <= RESET_CODE;
            below    <= '0;
            code     <= RESET_CODE;
            fault    <= 1'b0;
            valid    <= 1'b0;
            cycle    <= '0;
            index    <= '0;
            frac     <= '0;
            frac_out <= '0;
        end else begin
            state    <= state_next;
            mode_q   <= mode_next;
            phase    <= phase_next;
            decision <= decision_next;
            trial    <= trial_next;
            below    <= below_next;
            code     <= code_next;
            fault    <= fault_next;
            valid    <= valid_next;
            cycle    <= cycle_next;
            index    <= index_next;
            frac     <= frac_next;
            frac_out <= frac_out_next;
        end
    end

    // ------------------------------------------------------------------------
    // Registered outputs
    // ------------------------------------------------------------------------
    // Outputs are decoded from the next state and registered, so each one
    // changes once, right after the rising edge, with no decode glitch.
    logic        reset_d, preset_d, sample_d, strobe_d, enable_d, host_sample_d;
    logic [63:0] inject_d;
    logic [4:0]  trim_d;

    always_comb begin
        reset_d       = 1'b1;
        preset_d      = 1'b0;
        sample_d      = 1'b0;
        strobe_d      = 1'b0;
        enable_d      = 1'b0;
        host_sample_d = 1'b0;
        inject_d      = '0;
        trim_d        = valid_next ? code_next : RESET_CODE;

        case (state_next)
            HOLD: begin
                sample_d = 1'b1;
                enable_d = 1'b1;
            end

            SEARCH: begin
                trim_d   = trial_next;
                enable_d = 1'b1;
                if (phase_next < 3'd2) begin
                    sample_d = 1'b1;
                end else begin
                    reset_d  = 1'b0;
                    preset_d = 1'b1;
                    strobe_d = (phase_next == 3'(PHASES - 1));
                end
            end

            SHOW: begin
                trim_d = code_next;
                if (cycle_next >= 7'd2) begin
                    reset_d  = 1'b0;
                    preset_d = 1'b1;
                end
            end

            PASS: begin
                inject_d      = 64'd1 << index_next;
                reset_d       = (cycle_next < 7'd2);
                host_sample_d = (cycle_next != 7'd0);
            end

            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sr_reset    <= 1'b1;
            sr_preset   <= 1'b0;
            sr_inject   <= '0;
            fraction    <= '0;
            trim        <= RESET_CODE;
            cmp_sample  <= 1'b0;
            cmp_strobe  <= 1'b0;
            cmp_enable  <= 1'b0;
            sample      <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            trim_valid  <= 1'b0;
            trim_code   <= '0;
            range_fault <= 1'b0;
        end else begin
            sr_reset    <= reset_d;
            sr_preset   <= preset_d;
            sr_inject   <= inject_d;
            fraction    <= frac_out_next;
            trim        <= trim_d;
            cmp_sample  <= sample_d;
            cmp_strobe  <= strobe_d;
            cmp_enable  <= enable_d;
            sample      <= host_sample_d;
            busy        <= (state_next == HOLD) || (state_next == SEARCH) || (state_next == SHOW) ||
                           (state_next == PASS);
            done        <= (state_next == FINISH);
            trim_valid  <= valid_next;
            trim_code   <= valid_next ? code_next : 5'd0;
            range_fault <= fault_next;
        end
    end

endmodule
