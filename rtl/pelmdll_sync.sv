// ==============================================================================
// pelmdll_sync.sv    Two-flop synchroniser
// ==============================================================================

`timescale 1ns / 1ps

module pelmdll_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

    // A multi-bit input must be Gray coded, so that one bit at most moves
    // inside the sampling aperture.
    logic [WIDTH-1:0] first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= '0;
            out   <= '0;
        end else begin
            first <= in;
            out   <= first;
        end
    end

endmodule
