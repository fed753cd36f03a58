// -----------------------------------------------------------------------------
// logic_reset_stub.sv    sequencer ports with ten known unknown bits
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// test_sel is never driven (z in all three phases, 6 bits), done is never
// assigned (x in all three, 3 bits) and strobe_base is a flop without reset
// (x only before the first clock, 1 bit).
module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       rst,
    output logic       test_en,
    output wire  [1:0] test_sel,
    output logic       test_step,
    output logic       strobe_base,
    output logic       strobe_step,
    output logic       done
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_en     <= 1'b0;
            test_step   <= 1'b0;
            strobe_step <= 1'b0;
        end else begin
            test_en     <= 1'b0;
            test_step   <= 1'b0;
            strobe_step <= 1'b0;
        end
    end

    always_ff @(posedge clk) strobe_base <= 1'b0;

    assign rst = !rst_n;

endmodule
