// ==============================================================================
// timing_tb.sv    Ratio write and reference outage of the controller
// ==============================================================================

`timescale 1ps / 1ps

module pelmdll_timing_tb;

    // ==========================================================================
    // Settings
    // ==========================================================================

    localparam int PERIOD_PS          = 4000;
    localparam int RESET_CYCLES       = 8;
    localparam int LOCK_LIMIT_CYCLES  = 1000;
    localparam int TAIL_CYCLES        = 16;
    localparam int HIT_DELAY_PS       = 50;

    localparam logic [3:0] CTRL  = 4'h0;
    localparam logic [3:0] RATIO = 4'h1;
    localparam logic [3:0] BAND0 = 4'h2;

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

    pelmdll_ctrl dut (.\ref (ref_clock), .*);

    wire [23:0] outputs = {prdata, ratio, band, inj_en, restart, pump_en, preset, pd, clk_en, lock, error,
                           ref_lost};

    // ==========================================================================
    // Plusargs
    // ==========================================================================

    string case_name;
    int    from_ratio;
    int    to_ratio;
    int    from_band;
    int    to_band;
    int    outage_cycles;

    function automatic bit valid_ratio(input int n);
        return n >= 10 && n <= 18 && n % 2 == 0;
    endfunction

    initial begin
        if (!$value$plusargs("case=%s", case_name) || (case_name != "switch" && case_name != "outage"))
            $fatal(1, "timing_tb: +case=switch or +case=outage missing");
        if (!$value$plusargs("from=%d", from_ratio) || !valid_ratio(from_ratio))
            $fatal(1, "timing_tb: +from=N missing or not one of 10 to 18");
        if (!$value$plusargs("from_band=%d", from_band) || from_band < 0 || from_band > 15)
            $fatal(1, "timing_tb: +from_band=CODE missing or beyond 0 to 15");
        if (case_name == "switch") begin
            if (!$value$plusargs("to=%d", to_ratio) || !valid_ratio(to_ratio) || to_ratio == from_ratio)
                $fatal(1, "timing_tb: +to=N missing, not one of 10 to 18, or equal to +from");
            if (!$value$plusargs("to_band=%d", to_band) || to_band < 0 || to_band > 15)
                $fatal(1, "timing_tb: +to_band=CODE missing or beyond 0 to 15");
        end else if (!$value$plusargs("outage=%d", outage_cycles) || outage_cycles < 1)
            $fatal(1, "timing_tb: +outage=CYCLES missing or below 1");
    end

    // ==========================================================================
    // Toy loop
    // ==========================================================================

    // Reference edges rise at 1 ns + k x 4 ns and may be held low for an
    // outage. tc follows the counter cell in lock: high from one line period
    // before each rising edge of the grid to one line period after it, while
    // the counter runs. It keeps the grid through an outage, as the ring runs
    // on when the reference stops.
    bit  ref_stopped = 1'b0;
    wire running     = pd === 1'b0 && restart === 1'b0;
    int  line_ps;

    always @(ratio)
        line_ps = PERIOD_PS / (10 + 2 * ratio);

    initial begin
        #(PERIOD_PS / 4);
        forever begin
            if (!ref_stopped)
                ref_clock = 1'b1;
            #(PERIOD_PS / 2) ref_clock = 1'b0;
            #(PERIOD_PS / 2);
        end
    end

    initial begin
        #(PERIOD_PS / 4);
        forever begin
            #(line_ps);
            tc = 1'b0;
            #(PERIOD_PS - 2 * line_ps);
            if (running)
                tc = 1'b1;
            #(line_ps);
        end
    end

    always @(running)
        if (!running)
            tc = 1'b0;

    // hit is set after each reference edge while injection and pump are on
    always @(posedge ref_clock) begin
        #HIT_DELAY_PS;
        hit = inj_en === 1'b1 && pump_en === 1'b1;
    end

    task automatic tick;
        @(posedge ref_clock);
        #(3 * PERIOD_PS / 4);
    endtask

    // ==========================================================================
    // Bus
    // ==========================================================================

    function automatic logic [7:0] ratio_code(input int n);
        logic [7:0] code;
        code = 8'((n - 10) / 2);
        return code;
    endfunction

    function automatic logic [3:0] band_address(input int n);
        logic [7:0] code;
        code = ratio_code(n);
        return BAND0 + code[3:0];
    endfunction

    task automatic bus_write(input logic [3:0] address, input logic [7:0] write_data);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = write_data;
        tick();
        penable = 1'b1;
        tick();
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    // ==========================================================================
    // Records
    // ==========================================================================

    bit     released = 1'b0;
    longint last_rise_ps;
    longint close_ps = -1;
    int     locks    = 0;

    always @(posedge ref_clock)
        last_rise_ps = $time;

    // Checked 1 ps after each change, past the zero-time glitch of a band
    // read while paddr and the band index move together
    always @(outputs) begin
        #1;
        if (released && $isunknown(outputs))
            $fatal(1, "timing_tb: output X or Z at %0d ps (%b)", $time, outputs);
    end

    always @(posedge error)
        if (released)
            $fatal(1, "timing_tb: error rose at %0d ps", $time);

    always @(negedge restart)
        if (released) begin
            $display("event restart_fall %0d", $time);
            if (close_ps < 0)
                close_ps = $time;
        end

    always @(posedge restart)
        if (released)
            $display("event restart_rise %0d", $time);

    always @(posedge lock)
        if (released) begin
            $display("event lock %0d", $time);
            locks++;
        end

    always @(posedge ref_lost)
        if (released)
            $display("event ref_lost %0d", $time);

    always @(posedge dut.gap)
        if (released)
            $display("event gap %0d", $time);

    always @(negedge dut.gap)
        if (released)
            $display("event gap_clear %0d", $time);

    // ==========================================================================
    // Run
    // ==========================================================================

    int cycles;

    task automatic wait_lock(input int count);
        cycles = 0;
        while (locks < count) begin
            if (cycles >= LOCK_LIMIT_CYCLES)
                $fatal(1, "timing_tb: no lock within %0d reference periods", LOCK_LIMIT_CYCLES);
            tick();
            cycles++;
        end
    endtask

    initial begin
        #100;
        rst_n = 1'b0;
        repeat (RESET_CYCLES) tick();
        rst_n    = 1'b1;
        released = 1'b1;
        $monitor("pins %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                 $time, pd, restart, preset, inj_en, pump_en, ratio, band, clk_en);

        // Stored codes, valid, so the enable closes without a search
        repeat (4) tick();
        bus_write(band_address(from_ratio), 8'h80 | 8'(from_band));
        if (case_name == "switch")
            bus_write(band_address(to_ratio), 8'h80 | 8'(to_band));
        bus_write(RATIO, ratio_code(from_ratio));
        bus_write(CTRL, 8'h01);
        wait_lock(1);
        repeat (2) tick();

        if (case_name == "switch") begin
            // The write takes effect on the rising edge that ends its access
            $display("event write %0d", last_rise_ps + 2 * PERIOD_PS);
            bus_write(RATIO, ratio_code(to_ratio));
            wait_lock(2);
        end else begin
            // Outage of whole periods from the next rising edge
            @(negedge ref_clock);
            $display("event outage_start %0d", $time + PERIOD_PS / 2);
            ref_stopped = 1'b1;
            repeat (outage_cycles) #(PERIOD_PS);
            ref_stopped = 1'b0;
            $display("event outage_end %0d", $time + PERIOD_PS / 2);
            wait_lock(2);
        end
        repeat (TAIL_CYCLES) tick();
        $monitoroff;
        $display("close_ps = %0d", close_ps);
        $finish;
    end

endmodule
