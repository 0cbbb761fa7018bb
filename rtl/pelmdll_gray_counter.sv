// ==============================================================================
// pelmdll_gray_counter.sv    Free-running Gray counter
// ==============================================================================

`timescale 1ns / 1ps

module pelmdll_gray_counter #(
    parameter int WIDTH = 4
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    // The Gray value is a flop of its own, so a crossing never sees the
    // glitches of the conversion.
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    assign count_next = count + 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
    end

endmodule
