// ==============================================================================
// pelmdll_watchdog.sv    tc domain: tc count and reference watchdog
// ==============================================================================

`timescale 1ns / 1ps

module pelmdll_watchdog #(
    parameter int TC_BITS       = 10,
    parameter int REF_BITS      = 3,
    parameter int QUIET_PERIODS = 8
) (
    input  logic                tc,
    input  logic                rst_n,
    input  logic [REF_BITS-1:0] ref_gray,
    input  logic                locked,
    input  logic                ack,
    output logic [TC_BITS-1:0]  tc_gray,
    output logic                lost,
    output logic                gap
);

    localparam int QUIET_BITS = $clog2(QUIET_PERIODS + 1);
    localparam logic [QUIET_BITS-1:0] QUIET_LIMIT = QUIET_BITS'(QUIET_PERIODS);

    logic                  tc_rst_n;
    logic                  tc_fall;
    logic [REF_BITS-1:0]   ref_seen;
    logic [REF_BITS-1:0]   ref_last;
    logic                  ack_seen;
    logic                  locked_seen;
    logic                  armed;
    logic [QUIET_BITS-1:0] quiet;
    logic [QUIET_BITS-1:0] quiet_next;
    logic                  changed;
    logic                  silent;

    pelmdll_reset_sync reset_sync (
        .clk        (tc),
        .rst_n      (rst_n),
        .rst_sync_n (tc_rst_n)
    );

    // ==========================================================================
    // Count of tc edges
    // ==========================================================================

    pelmdll_gray_counter #(.WIDTH(TC_BITS)) tc_counter (
        .clk   (tc),
        .rst_n (tc_rst_n),
        .gray  (tc_gray)
    );

    // ==========================================================================
    // Reference watchdog
    // ==========================================================================

    // The reference count is sampled on the falling edge of tc, which in
    // lock comes after the count has changed: about one line period after
    // the reference edge in the counter cell, half a reference period in the
    // loop model. Each tc period then sees exactly one change.
    assign tc_fall = ~tc;

    pelmdll_sync #(.WIDTH(REF_BITS)) ref_sync (
        .clk   (tc_fall),
        .rst_n (tc_rst_n),
        .in    (ref_gray),
        .out   (ref_seen)
    );

    pelmdll_sync ack_sync (
        .clk   (tc_fall),
        .rst_n (tc_rst_n),
        .in    (ack),
        .out   (ack_seen)
    );

    pelmdll_sync locked_sync (
        .clk   (tc_fall),
        .rst_n (tc_rst_n),
        .in    (locked),
        .out   (locked_seen)
    );

    assign changed    = ref_seen != ref_last;
    assign quiet_next = changed ? '0 : (quiet == QUIET_LIMIT ? QUIET_LIMIT : quiet + 1'b1);

    // The watchdog arms on the first reference edge it sees, because the ref
    // domain leaves reset two reference cycles after this one and a fast tc
    // would otherwise count that gap as a loss.
    assign silent = armed && quiet_next == QUIET_LIMIT;

    // lost and gap hold until the ref domain acknowledges, so that a short
    // loss is never missed by the slower side. A silence that goes on wins
    // over the acknowledgement.
    //
    // gap is raised by one tc period without a reference edge while lock is
    // flagged. The loop then runs at the reference rate, so that period can
    // only come from a missing edge, and the pump and injection are cut long
    // before the watchdog's slowed tc periods run out.
    always_ff @(posedge tc_fall or negedge tc_rst_n) begin
        if (!tc_rst_n) begin
            ref_last <= '0;
            armed    <= 1'b0;
            quiet    <= '0;
            lost     <= 1'b0;
            gap      <= 1'b0;
        end else begin
            ref_last <= ref_seen;
            armed    <= armed | changed;
            quiet    <= quiet_next;
            lost     <= silent | (lost & ~ack_seen);
            gap      <= (armed & locked_seen & ~changed) | (gap & ~ack_seen);
        end
    end

endmodule
