// -----------------------------------------------------------------------------
// sequencer.sv    production-test sequencer of tapir-ladder
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       rst,
    output logic       test_en,
    output logic [1:0] test_sel,
    output logic       test_step,
    output logic       strobe_base,
    output logic       strobe_step,
    output logic       done
);

    // -------------------------------------------------------------------------
    // Block timing, in clocks from the block's first rst clock
    // -------------------------------------------------------------------------
    // The wait after rst must outlast the filter's start-up (13 us at the
    // slowest corner), because rst leaves the CMFB capacitors charged and the
    // output common mode still moves after release. One idle clock follows
    // the step strobe, so the test port holds for a whole clock after the
    // tester reads integ2 and integ4, whose strobes come half a clock late.
    localparam int RST_CLOCKS  = 3;
    localparam int WAIT_CLOCKS = 15;
    localparam int BASE_AT     = RST_CLOCKS + WAIT_CLOCKS;
    localparam int STEP_AT     = BASE_AT + 1;
    localparam int STROBE_AT   = STEP_AT + 1;
    localparam int BLOCK_END   = STROBE_AT + 1;

    typedef enum logic [1:0] {IDLE, RUN, DONE} state_t;

    state_t     state;
    logic [4:0] count;
    logic [1:0] block;
    logic       start_q;
    logic       step_rise, base_rise, strobe_rise;
    logic       step_fall, base_fall, strobe_fall;
    logic       late;

    // -------------------------------------------------------------------------
    // Block counter
    // -------------------------------------------------------------------------
    state_t     next_state;
    logic [4:0] next_count;
    logic [1:0] next_block;
    logic       next_run;

    always_comb begin
        next_state = state;
        next_count = count;
        next_block = block;
        case (state)
            IDLE: if (start_q) begin
                next_state = RUN;
                next_count = '0;
                next_block = '0;
            end
            RUN: if (count == 5'(BLOCK_END)) begin
                next_count = '0;
                if (block == 2'd3) next_state = DONE;
                else next_block = block + 2'd1;
            end else begin
                next_count = count + 5'd1;
            end
            default: ;
        endcase
        next_run = next_state == RUN;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_q <= 1'b0;
            state   <= IDLE;
            count   <= '0;
            block   <= '0;
        end else begin
            start_q <= start;
            state   <= next_state;
            count   <= next_count;
            block   <= next_block;
        end
    end

    // -------------------------------------------------------------------------
    // Outputs on the rising edge
    // -------------------------------------------------------------------------
    // The filter is held in rst while the sequencer is reset. test_sel
    // follows block one clock after rst rises, so it never changes while the
    // filter integrates.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst         <= 1'b1;
            test_en     <= 1'b0;
            test_sel    <= 2'd0;
            base_rise   <= 1'b0;
            step_rise   <= 1'b0;
            strobe_rise <= 1'b0;
            done        <= 1'b0;
        end else begin
            rst         <= next_run && next_count < 5'(RST_CLOCKS);
            test_en     <= next_run;
            if (next_run && next_count == 5'd1) test_sel <= next_block;
            base_rise   <= next_run && next_count == 5'(BASE_AT);
            step_rise   <= next_run && next_count == 5'(STEP_AT);
            strobe_rise <= next_run && next_count == 5'(STROBE_AT);
            done        <= next_state == DONE;
        end
    end

    // -------------------------------------------------------------------------
    // Half-clock retiming for integ2 and integ4
    // -------------------------------------------------------------------------
    // integ2 and integ4 sample while clk is low, so their step and strobes are
    // launched on the falling edge to cover the whole sampling phase.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_fall   <= 1'b0;
            base_fall   <= 1'b0;
            strobe_fall <= 1'b0;
        end else begin
            step_fall   <= step_rise;
            base_fall   <= base_rise;
            strobe_fall <= strobe_rise;
        end
    end

    assign late        = test_sel[0];
    assign test_step   = late ? step_fall   : step_rise;
    assign strobe_base = late ? base_fall   : base_rise;
    assign strobe_step = late ? strobe_fall : strobe_rise;

endmodule
