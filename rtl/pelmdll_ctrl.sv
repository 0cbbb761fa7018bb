// ==============================================================================
// pelmdll_ctrl.sv    pelmdll controller top level
// ==============================================================================

`timescale 1ns / 1ps

module pelmdll_ctrl #(
    parameter int BIAS_SETTLE_CYCLES   = 100,
    parameter int PUMP_SETTLE_CYCLES   = 100,
    parameter int SEARCH_SETTLE_CYCLES = 4,
    parameter int LOCK_HITS            = 8,
    parameter int LOSS_MISSES          = 4,
    parameter int LOCK_TIMEOUT_CYCLES  = 250,
    parameter int WATCHDOG_PERIODS     = 8
) (
    // ref is a keyword of SystemVerilog, so the port name is escaped. The
    // Verilated model still calls it ref.
    input  logic       \ref ,
    input  logic       rst_n,

    // Bus
    input  logic [3:0] paddr,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,

    // Analog top
    input  logic       tc,
    input  logic       hit,
    output logic [2:0] ratio,
    output logic [3:0] band,
    output logic       inj_en,
    output logic       restart,
    output logic       pump_en,
    output logic       preset,
    output logic       pd,
    output logic       clk_en,

    // Status
    output logic       lock,
    output logic       error,
    output logic       ref_lost
);

    localparam int TC_BITS  = 10;
    localparam int REF_BITS = 3;

    logic                ref_rst_n;
    logic [REF_BITS-1:0] ref_gray;
    logic [TC_BITS-1:0] tc_gray;
    logic [TC_BITS-1:0] tc_gray_seen;
    logic [TC_BITS-1:0] tc_count;
    logic               hit_seen;
    logic               lost;
    logic               lost_seen;
    logic               gap;
    logic               gap_seen;
    logic               ack;

    logic               enable;
    logic               cal_request;
    logic               ratio_changed;
    logic [2:0]         ratio_select;
    logic [4:0]         band_valid;
    logic [19:0]        band_codes;
    logic               table_write;
    logic [2:0]         table_index;
    logic [3:0]         table_code;
    logic               table_valid;
    logic               set_search_error;
    logic               set_timeout;
    logic               set_lock_lost;
    logic               set_ref_lost;
    logic               busy;
    logic               calibrating;

    logic               search_init;
    logic               search_run;
    logic [2:0]         search_ratio;
    logic [3:0]         search_trial;
    logic               search_counted;
    logic [TC_BITS-1:0] search_count;
    logic               search_done;
    logic               search_pass;
    logic [3:0]         search_code;

    logic               lock_clear;
    logic               lock_sample;
    logic               loss;

    logic               inj_en_ref;
    logic               pump_en_ref;

    // ==========================================================================
    // Clock domain crossings
    // ==========================================================================

    pelmdll_reset_sync ref_reset (
        .clk        (\ref ),
        .rst_n      (rst_n),
        .rst_sync_n (ref_rst_n)
    );

    pelmdll_gray_counter #(.WIDTH(REF_BITS)) ref_counter (
        .clk   (\ref ),
        .rst_n (ref_rst_n),
        .gray  (ref_gray)
    );

    pelmdll_watchdog #(
        .TC_BITS       (TC_BITS),
        .REF_BITS      (REF_BITS),
        .QUIET_PERIODS (WATCHDOG_PERIODS)
    ) watchdog (
        .tc       (tc),
        .rst_n    (rst_n),
        .ref_gray (ref_gray),
        .locked   (lock),
        .ack      (ack),
        .tc_gray  (tc_gray),
        .lost     (lost),
        .gap      (gap)
    );

    pelmdll_sync #(.WIDTH(TC_BITS)) tc_sync (
        .clk   (\ref ),
        .rst_n (ref_rst_n),
        .in    (tc_gray),
        .out   (tc_gray_seen)
    );

    pelmdll_sync lost_sync (
        .clk   (\ref ),
        .rst_n (ref_rst_n),
        .in    (lost),
        .out   (lost_seen)
    );

    pelmdll_sync gap_sync (
        .clk   (\ref ),
        .rst_n (ref_rst_n),
        .in    (gap),
        .out   (gap_seen)
    );

    // hit takes one new value at every reference edge, from the sampler
    // clocked by refpd. Each synchronised value is taken as one sample, so a
    // drift of the untimed skew between refpd and this clock can repeat or
    // drop one sample, which moves lock or loss by one reference cycle.
    pelmdll_sync hit_sync (
        .clk   (\ref ),
        .rst_n (ref_rst_n),
        .in    (hit),
        .out   (hit_seen)
    );

    function automatic logic [TC_BITS-1:0] gray_to_binary(input logic [TC_BITS-1:0] gray);
        logic [TC_BITS-1:0] binary;
        binary[TC_BITS-1] = gray[TC_BITS-1];
        for (int i = TC_BITS - 2; i >= 0; i--)
            binary[i] = binary[i+1] ^ gray[i];
        return binary;
    endfunction

    assign tc_count = gray_to_binary(tc_gray_seen);

    // ==========================================================================
    // Registers
    // ==========================================================================

    pelmdll_regs #(.TC_BITS(TC_BITS)) regs (
        .clk              (\ref ),
        .rst_n            (ref_rst_n),
        .paddr            (paddr),
        .psel             (psel),
        .penable          (penable),
        .pwrite           (pwrite),
        .pwdata           (pwdata),
        .prdata           (prdata),
        .enable           (enable),
        .cal_request      (cal_request),
        .ratio_changed    (ratio_changed),
        .ratio_select     (ratio_select),
        .band_valid       (band_valid),
        .band_codes       (band_codes),
        .error            (error),
        .table_write      (table_write),
        .table_index      (table_index),
        .table_code       (table_code),
        .table_valid      (table_valid),
        .count_write      (search_counted),
        .count_value      (search_count),
        .set_search_error (set_search_error),
        .set_timeout      (set_timeout),
        .set_lock_lost    (set_lock_lost),
        .set_ref_lost     (set_ref_lost),
        .lock             (lock),
        .busy             (busy),
        .calibrating      (calibrating)
    );

    // ==========================================================================
    // Sequence, search and lock
    // ==========================================================================

    pelmdll_sequencer #(
        .BIAS_SETTLE_CYCLES  (BIAS_SETTLE_CYCLES),
        .PUMP_SETTLE_CYCLES  (PUMP_SETTLE_CYCLES),
        .LOCK_TIMEOUT_CYCLES (LOCK_TIMEOUT_CYCLES)
    ) sequencer (
        .clk              (\ref ),
        .rst_n            (ref_rst_n),
        .enable           (enable),
        .cal_request      (cal_request),
        .ratio_changed    (ratio_changed),
        .ratio_select     (ratio_select),
        .band_valid       (band_valid),
        .band_codes       (band_codes),
        .table_write      (table_write),
        .table_index      (table_index),
        .table_code       (table_code),
        .table_valid      (table_valid),
        .set_search_error (set_search_error),
        .set_timeout      (set_timeout),
        .set_lock_lost    (set_lock_lost),
        .set_ref_lost     (set_ref_lost),
        .busy             (busy),
        .calibrating      (calibrating),
        .search_init      (search_init),
        .search_run       (search_run),
        .search_ratio     (search_ratio),
        .search_trial     (search_trial),
        .search_done      (search_done),
        .search_pass      (search_pass),
        .search_code      (search_code),
        .lock_clear       (lock_clear),
        .lock_sample      (lock_sample),
        .lock             (lock),
        .loss             (loss),
        .lost             (lost_seen),
        .gap              (gap_seen),
        .ack              (ack),
        .pd               (pd),
        .restart          (restart),
        .inj_en           (inj_en_ref),
        .pump_en          (pump_en_ref),
        .preset           (preset),
        .ratio            (ratio),
        .band             (band)
    );

    pelmdll_band_search #(
        .TC_BITS       (TC_BITS),
        .SETTLE_CYCLES (SEARCH_SETTLE_CYCLES)
    ) band_search (
        .clk      (\ref ),
        .rst_n    (ref_rst_n),
        .init     (search_init),
        .run      (search_run),
        .ratio    (search_ratio),
        .tc_count (tc_count),
        .trial    (search_trial),
        .counted  (search_counted),
        .count    (search_count),
        .done     (search_done),
        .pass     (search_pass),
        .code     (search_code)
    );

    pelmdll_lock_detect #(
        .LOCK_HITS   (LOCK_HITS),
        .LOSS_MISSES (LOSS_MISSES)
    ) lock_detect (
        .clk    (\ref ),
        .rst_n  (ref_rst_n),
        .clear  (lock_clear),
        .sample (lock_sample),
        .hit    (hit_seen),
        .lock   (lock),
        .loss   (loss)
    );

    // ==========================================================================
    // Outputs
    // ==========================================================================

    // The watchdog turns injection and pump off straight from the tc domain,
    // because the ref domain has no clock while the reference is missing.
    assign inj_en   = inj_en_ref & ~lost & ~gap;
    assign pump_en  = pump_en_ref & ~lost & ~gap;
    assign ref_lost = lost;

    // The tile clock runs only while lock is flagged. The lock flag is
    // cleared on every way out of RUN, so a ratio write, a close and a loss
    // of lock stop the clock on the edge that leaves the locked state.
    assign clk_en   = lock & ~lost & ~gap;

endmodule
