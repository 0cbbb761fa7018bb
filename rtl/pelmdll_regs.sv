// ==============================================================================
// pelmdll_regs.sv    APB register block
// ==============================================================================

`timescale 1ns / 1ps

module pelmdll_regs #(
    parameter int TC_BITS = 10
) (
    input  logic               clk,
    input  logic               rst_n,

    // Bus
    input  logic [3:0]         paddr,
    input  logic               psel,
    input  logic               penable,
    input  logic               pwrite,
    input  logic [7:0]         pwdata,
    output logic [7:0]         prdata,

    // Control
    output logic               enable,
    output logic               cal_request,
    output logic               ratio_changed,
    output logic [2:0]         ratio_select,
    output logic [4:0]         band_valid,
    output logic [19:0]        band_codes,
    output logic               error,

    // Sequencer
    input  logic               table_write,
    input  logic [2:0]         table_index,
    input  logic [3:0]         table_code,
    input  logic               table_valid,
    input  logic               count_write,
    input  logic [TC_BITS-1:0] count_value,
    input  logic               set_search_error,
    input  logic               set_timeout,
    input  logic               set_lock_lost,
    input  logic               set_ref_lost,
    input  logic               lock,
    input  logic               busy,
    input  logic               calibrating
);

    // ==========================================================================
    // Addresses and fields
    // ==========================================================================

    localparam logic [3:0] CTRL   = 4'h0;
    localparam logic [3:0] RATIO  = 4'h1;
    localparam logic [3:0] BAND0  = 4'h2;
    localparam logic [3:0] BAND4  = 4'h6;
    localparam logic [3:0] STATUS = 4'h7;
    localparam logic [3:0] COUNT  = 4'h8;

    localparam int CTRL_ENABLE    = 0;
    localparam int CTRL_CALIBRATE = 1;
    localparam int CTRL_CLEAR     = 2;
    localparam int BAND_VALID     = 7;

    logic       write;
    logic       write_ctrl;
    logic       write_ratio;
    logic       write_band;
    logic [2:0] band_index;
    logic       clear;
    logic       search_error;
    logic       timeout;
    logic       lock_lost;
    logic       ref_lost;
    logic       ratio_refused;
    logic [7:0] count;
    logic [7:0] status;
    logic [7:0] band_read;

    assign write       = psel && penable && pwrite;
    assign write_ctrl  = write && paddr == CTRL;
    assign write_ratio = write && paddr == RATIO;
    assign write_band  = write && paddr >= BAND0 && paddr <= BAND4;
    assign band_index  = 3'(paddr - BAND0);
    assign clear       = write_ctrl && pwdata[CTRL_CLEAR];

    // ==========================================================================
    // Control, ratio and band table
    // ==========================================================================

    // The calibrate and ratio strobes leave one cycle after the write, when
    // the register value they refer to has settled.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            cal_request   <= 1'b0;
            ratio_changed <= 1'b0;
            ratio_select  <= '0;
            band_valid    <= '0;
            band_codes    <= '0;
        end else begin
            cal_request   <= write_ctrl && pwdata[CTRL_CALIBRATE];
            ratio_changed <= write_ratio && pwdata <= 8'd4;

            if (write_ctrl)
                enable <= pwdata[CTRL_ENABLE];

            if (write_ratio && pwdata <= 8'd4)
                ratio_select <= pwdata[2:0];

            if (write_band) begin
                band_valid[band_index]         <= pwdata[BAND_VALID];
                band_codes[4 * band_index +: 4] <= pwdata[3:0];
            end

            // A search result lands after a bus write of the same cycle
            if (table_write && table_index <= 3'd4) begin
                band_valid[table_index]         <= table_valid;
                band_codes[4 * table_index +: 4] <= table_code;
            end
        end
    end

    // ==========================================================================
    // Status and count
    // ==========================================================================

    // Sticky flags. A set of the same cycle wins over the clear.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            search_error  <= 1'b0;
            timeout       <= 1'b0;
            lock_lost     <= 1'b0;
            ref_lost      <= 1'b0;
            ratio_refused <= 1'b0;
            count         <= '0;
        end else begin
            search_error  <= set_search_error | (search_error & ~clear);
            timeout       <= set_timeout | (timeout & ~clear);
            lock_lost     <= set_lock_lost | (lock_lost & ~clear);
            ref_lost      <= set_ref_lost | (ref_lost & ~clear);
            ratio_refused <= (write_ratio && pwdata > 8'd4) | (ratio_refused & ~clear);
            if (count_write)
                count <= |count_value[TC_BITS-1:8] ? 8'hff : count_value[7:0];
        end
    end

    assign error  = search_error | timeout | ratio_refused;
    assign status = {1'b0, timeout, ratio_refused, lock_lost, ref_lost, search_error, busy, lock};

    // ==========================================================================
    // Read
    // ==========================================================================

    assign band_read = {band_valid[band_index], 3'b000, band_codes[4 * band_index +: 4]};

    always_comb begin
        prdata = 8'h00;
        if (psel) begin
            case (paddr)
                CTRL:   prdata = {5'b00000, 1'b0, calibrating, enable};
                RATIO:  prdata = {5'b00000, ratio_select};
                STATUS: prdata = status;
                COUNT:  prdata = count;
                default:
                    if (paddr >= BAND0 && paddr <= BAND4)
                        prdata = band_read;
            endcase
        end
    end

endmodule
