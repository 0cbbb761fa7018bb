// ==============================================================================
// reset_tb.sv    Reset and unknown-output test of the controller
// ==============================================================================

`timescale 1ps / 1ps

module pelmdll_reset_tb;

    // ==========================================================================
    // Settings
    // ==========================================================================

    localparam int  RESET_CYCLES = 8;
    localparam int  RUN_CYCLES   = 8000;
    localparam int  SEED         = 7301;
    localparam real LINE_BAND0_GHZ = 1.5;   // toy line, 9.5% a band
    localparam real LINE_STEP      = 1.095;

    // Two reference outages, one short of the watchdog and one past it
    localparam int SHORT_OUTAGE_AT     = 3000;
    localparam int SHORT_OUTAGE_CYCLES = 3;
    localparam int LONG_OUTAGE_AT      = 5000;
    localparam int LONG_OUTAGE_CYCLES  = 12;

    // ==========================================================================
    // Device
    // ==========================================================================

    logic       ref_clock = 1'b0;
    logic       rst_n     = 1'b1;
    logic [3:0] paddr     = 4'h0;
    logic       psel      = 1'b0;
    logic       penable   = 1'b0;
    logic       pwrite    = 1'b0;
    logic [7:0] pwdata    = 8'h00;
    logic       tc        = 1'b0;
    logic       hit       = 1'b0;

    wire  [7:0] prdata;
    wire  [2:0] ratio;
    wire  [3:0] band;
    wire        inj_en;
    wire        restart;
    wire        pump_en;
    wire        preset;
    wire        pd;
    wire        clk_en;
    wire        lock;
    wire        error;
    wire        ref_lost;

    pelmdll_ctrl dut (
        .\ref     (ref_clock),
        .rst_n    (rst_n),
        .paddr    (paddr),
        .psel     (psel),
        .penable  (penable),
        .pwrite   (pwrite),
        .pwdata   (pwdata),
        .prdata   (prdata),
        .tc       (tc),
        .hit      (hit),
        .ratio    (ratio),
        .band     (band),
        .inj_en   (inj_en),
        .restart  (restart),
        .pump_en  (pump_en),
        .preset   (preset),
        .pd       (pd),
        .clk_en   (clk_en),
        .lock     (lock),
        .error    (error),
        .ref_lost (ref_lost)
    );

    wire [23:0] outputs = {prdata, ratio, band, inj_en, restart, pump_en, preset, pd, clk_en, lock, error,
                           ref_lost};

    // ==========================================================================
    // Toy line and sampler
    // ==========================================================================

    // tc runs at the line frequency over N while the counter is released.
    // The frequency follows the band only, which is enough for the search
    // to end on a code and the loop to close.
    real line_ghz [16];
    real tc_half_ps;
    int  seed = SEED;

    initial begin
        line_ghz[0] = LINE_BAND0_GHZ;
        for (int code = 1; code < 16; code++)
            line_ghz[code] = line_ghz[code-1] * LINE_STEP;
    end

    initial begin
        #1;
        forever begin
            if (pd !== 1'b0 || restart !== 1'b0 || ratio === 3'bx || band === 4'bx) begin
                tc = 1'b0;
                #100;
            end else begin
                tc_half_ps = 500.0 * (10 + 2 * ratio) / line_ghz[band];
                #(tc_half_ps) tc = 1'b1;
                #(tc_half_ps) tc = 1'b0;
            end
        end
    end

    // hit follows each reference edge, mostly set while injecting
    always @(posedge ref_clock) begin
        #50;
        hit = inj_en ? ({$random(seed)} % 100) < 93 : ({$random(seed)} % 100) < 40;
    end

    // ==========================================================================
    // Clock and checks
    // ==========================================================================

    int   cycles           = 0;
    int   unknown_outputs  = 0;
    int   readback_errors  = 0;
    int   reset_value_errors = 0;
    int   locks            = 0;
    int   clock_enables    = 0;
    int   losses           = 0;
    logic ref_stopped      = 1'b0;
    logic last_lock        = 1'b0;
    logic last_clk_en      = 1'b0;
    logic last_ref_lost    = 1'b0;

    task automatic check_outputs;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_outputs++;
        if (lock === 1'b1 && last_lock === 1'b0)
            locks++;
        if (clk_en === 1'b1 && last_clk_en === 1'b0)
            clock_enables++;
        if (ref_lost === 1'b1 && last_ref_lost === 1'b0)
            losses++;
        last_lock     = lock;
        last_clk_en   = clk_en;
        last_ref_lost = ref_lost;
        cycles++;
    endtask

    // One reference period, from 3 ns after one rising edge to 3 ns after
    // the next. Bus inputs change between ticks, 1 ns before an edge.
    task automatic tick;
        #1000;
        if (!ref_stopped)
            ref_clock = 1'b1;
        #2000;
        ref_clock = 1'b0;
        #1000;
        check_outputs();
    endtask

    // ==========================================================================
    // Bus
    // ==========================================================================

    task automatic bus_write(input logic [3:0] address, input logic [7:0] data);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = data;
        tick();
        penable = 1'b1;
        tick();
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic bus_read(input logic [3:0] address, output logic [7:0] data);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = address;
        tick();
        penable = 1'b1;
        #1;
        data = prdata;
        tick();
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    task automatic expect_read(input logic [3:0] address, input logic [7:0] expected);
        logic [7:0] data;
        bus_read(address, data);
        if (data !== expected) begin
            readback_errors++;
            $display("read of 0x%h gave 0x%h, expected 0x%h", address, data, expected);
        end
    endtask

    // ==========================================================================
    // Random traffic
    // ==========================================================================

    task automatic random_transaction;
        logic [7:0] data;
        int         choice;
        choice = {$random(seed)} % 100;
        if (choice < 30)
            bus_read(4'($random(seed)), data);
        else if (choice < 50)
            bus_write(4'h1, 8'({$random(seed)} % 8));
        else if (choice < 60)
            bus_write(4'(2 + {$random(seed)} % 5), 8'($random(seed)));
        else if (choice < 64)
            bus_write(4'h0, 8'h03);
        else if (choice < 70)
            bus_write(4'h0, 8'h05);
        else if (choice < 72)
            bus_write(4'h0, 8'h00);
        else if (choice < 74)
            bus_write(4'($random(seed)), 8'($random(seed)));
        else
            tick();
    endtask

    // ==========================================================================
    // Run
    // ==========================================================================

    initial begin
        #100;
        rst_n = 1'b0;
        repeat (RESET_CYCLES) tick();

        if (pd !== 1'b1)       reset_value_errors++;
        if (preset !== 1'b1)   reset_value_errors++;
        if (restart !== 1'b1)  reset_value_errors++;
        if (inj_en !== 1'b1)   reset_value_errors++;
        if (pump_en !== 1'b0)  reset_value_errors++;
        if (clk_en !== 1'b0)   reset_value_errors++;
        if (ratio !== 3'd0)    reset_value_errors++;
        if (band !== 4'd0)     reset_value_errors++;
        if (lock !== 1'b0)     reset_value_errors++;
        if (error !== 1'b0)    reset_value_errors++;
        if (ref_lost !== 1'b0) reset_value_errors++;
        if (prdata !== 8'h00)  reset_value_errors++;

        rst_n = 1'b1;
        repeat (4) tick();

        // Known answers: band read-back, a refused ratio and its clear
        expect_read(4'h7, 8'h00);
        bus_write(4'h4, 8'h8b);
        expect_read(4'h4, 8'h8b);
        bus_write(4'h1, 8'h03);
        expect_read(4'h1, 8'h03);
        bus_write(4'h1, 8'h06);
        expect_read(4'h1, 8'h03);
        expect_read(4'h7, 8'h20);
        if (error !== 1'b1) readback_errors++;
        bus_write(4'h0, 8'h04);
        expect_read(4'h7, 8'h00);
        if (error !== 1'b0) readback_errors++;

        bus_write(4'h0, 8'h01);
        while (cycles < RESET_CYCLES + RUN_CYCLES) begin
            if (cycles >= SHORT_OUTAGE_AT && cycles < SHORT_OUTAGE_AT + SHORT_OUTAGE_CYCLES)
                ref_stopped = 1'b1;
            else if (cycles >= LONG_OUTAGE_AT && cycles < LONG_OUTAGE_AT + LONG_OUTAGE_CYCLES)
                ref_stopped = 1'b1;
            else
                ref_stopped = 1'b0;

            if (ref_stopped || {$random(seed)} % 100 >= 3)
                tick();
            else
                random_transaction();
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("cycles = %0d", cycles);
        $display("reset_value_errors = %0d", reset_value_errors);
        $display("readback_errors = %0d", readback_errors);
        $display("locks = %0d", locks);
        $display("clock_enables = %0d", clock_enables);
        $display("ref_losses = %0d", losses);
        $finish;
    end

endmodule
