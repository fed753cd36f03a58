// -----------------------------------------------------------------------------
// reset_tb.sv    unknown outputs of the sequencer around reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUT_BITS   = 8;
    localparam int PHASE_CLOCKS  = 4;
    localparam int PHASE_SAMPLES = 4;

    logic       clk;
    logic       rst_n;
    logic       start;
    wire        rst;
    wire        test_en;
    wire  [1:0] test_sel;
    wire        test_step;
    wire        strobe_base;
    wire        strobe_step;
    wire        done;

    sequencer dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .rst         (rst),
        .test_en     (test_en),
        .test_sel    (test_sel),
        .test_step   (test_step),
        .strobe_base (strobe_base),
        .strobe_step (strobe_step),
        .done        (done)
    );

    int unknowns;
    int bits_checked;

    // -------------------------------------------------------------------------
    // Unknown bits
    // -------------------------------------------------------------------------
    // A bit counts once in a phase if it is x or z at any of the phase's
    // samples.
    logic [OUTPUT_BITS-1:0] seen_unknown;

    task automatic sample_outputs();
        logic [OUTPUT_BITS-1:0] value;

        value = {rst, test_en, test_sel, test_step, strobe_base, strobe_step, done};
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (value[bit_index] === 1'bx || value[bit_index] === 1'bz) seen_unknown[bit_index] = 1'b1;
    endtask

    task automatic close_phase(string name);
        int count;

        count = 0;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if (seen_unknown[bit_index]) count++;
        $display("%-28s %0d unknown of %0d (rst test_en test_sel[1:0] test_step strobe_base strobe_step done = %b)",
                 {name, ":"}, count, OUTPUT_BITS, seen_unknown);
        unknowns += count;
        bits_checked += OUTPUT_BITS;
        seen_unknown = '0;
    endtask

    task automatic clock_and_sample(int count, bit sampled);
        repeat (count) begin
            #250 if (sampled) sample_outputs();
            #250 clk = 1'b1;
            #250 if (sampled) sample_outputs();
            #250 clk = 1'b0;
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        unknowns = 0;
        bits_checked = 0;
        seen_unknown = '0;
        clk = 1'bx;
        rst_n = 1'bx;
        start = 1'bx;
        #100;

        // reset with clk and start still unknown
        rst_n = 1'b0;
        repeat (PHASE_SAMPLES) #250 sample_outputs();
        close_phase("reset, inputs unknown");

        // reset with known inputs, sampled from the first clock on
        clk = 1'b0;
        start = 1'b0;
        clock_and_sample(1, 1'b0);
        clock_and_sample(PHASE_CLOCKS, 1'b1);
        close_phase("reset, inputs known");

        // released, start low
        #100 rst_n = 1'b1;
        clock_and_sample(PHASE_CLOCKS, 1'b1);
        close_phase("released, before start");

        $display("reset_checks = %0d", bits_checked);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
