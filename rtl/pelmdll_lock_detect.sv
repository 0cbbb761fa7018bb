// ==============================================================================
// pelmdll_lock_detect.sv    Lock and loss-of-lock detector
// ==============================================================================

`timescale 1ns / 1ps

module pelmdll_lock_detect #(
    parameter int LOCK_HITS   = 8,
    parameter int LOSS_MISSES = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic clear,
    input  logic sample,
    input  logic hit,
    output logic lock,
    output logic loss
);

    localparam int HIT_BITS  = $clog2(LOCK_HITS + 1);
    localparam int MISS_BITS = $clog2(LOSS_MISSES + 1);
    localparam logic [HIT_BITS-1:0]  HIT_LIMIT  = HIT_BITS'(LOCK_HITS);
    localparam logic [MISS_BITS-1:0] MISS_LIMIT = MISS_BITS'(LOSS_MISSES);

    logic [HIT_BITS-1:0]  hits;
    logic [MISS_BITS-1:0] misses;
    logic [HIT_BITS-1:0]  hits_next;
    logic [MISS_BITS-1:0] misses_next;

    assign hits_next   = hit ? (hits == HIT_LIMIT ? HIT_LIMIT : hits + 1'b1) : '0;
    assign misses_next = hit ? '0 : (misses == MISS_LIMIT ? MISS_LIMIT : misses + 1'b1);

    // Loss is armed only while lock is flagged, and lock is cleared at every
    // close and ratio change.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hits   <= '0;
            misses <= '0;
            lock   <= 1'b0;
            loss   <= 1'b0;
        end else if (clear) begin
            hits   <= '0;
            misses <= '0;
            lock   <= 1'b0;
            loss   <= 1'b0;
        end else if (sample) begin
            hits   <= hits_next;
            misses <= misses_next;
            loss   <= lock && misses_next == MISS_LIMIT;
            if (hits_next == HIT_LIMIT)
                lock <= 1'b1;
            else if (misses_next == MISS_LIMIT)
                lock <= 1'b0;
        end else begin
            loss <= 1'b0;
        end
    end

endmodule
