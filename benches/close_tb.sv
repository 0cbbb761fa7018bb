// ==============================================================================
// close_tb.sv    Cold start and close of the controller on a line
// ==============================================================================

`timescale 1ps / 1ps

module pelmdll_close_tb;

    // ==========================================================================
    // Settings
    // ==========================================================================

    localparam int PERIOD_PS          = 4000;
    localparam int RESET_CYCLES       = 8;
    localparam int CLOSE_LIMIT_CYCLES = 2000;   // a cold start takes about 470
    localparam int TAIL_CYCLES        = 16;
    localparam int HIT_DELAY_PS       = 50;
    localparam int BANDS              = 16;

    localparam logic [3:0] CTRL  = 4'h0;
    localparam logic [3:0] RATIO = 4'h1;
    localparam logic [3:0] COUNT = 4'h8;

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

    int    n_ratio;
    string line_file;

    initial begin
        if (!$value$plusargs("ratio=%d", n_ratio))
            $fatal(1, "close_tb: +ratio=N missing");
        if (n_ratio < 10 || n_ratio > 18 || n_ratio % 2 != 0)
            $fatal(1, "close_tb: ratio %0d is not one of 10, 12, 14, 16 and 18", n_ratio);
        if (!$value$plusargs("line=%s", line_file))
            $fatal(1, "close_tb: +line=FILE missing");
        read_line_file();
    end

    // ==========================================================================
    // Line file
    // ==========================================================================

    real period_ps [BANDS];

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic bit is_space(input byte character);
        return character == " " || character == "\t" || character == "\n" || character == 8'h0d;
    endfunction

    // A whole number, or with real_number set a signed decimal with an
    // optional exponent
    function automatic bit is_number(input string text, input bit real_number);
        int position = 0;
        int digits   = 0;
        int exponent = 0;
        if (real_number && position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (real_number && position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (real_number && position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                exponent++;
            end
            if (exponent == 0)
                return 0;
        end
        return position == text.len();
    endfunction

    // Rows "band period_s" with every band exactly once. Blank lines and
    // lines starting with # are skipped.
    task automatic read_line_file;
        int    file;
        int    row = 0;
        int    code;
        int    words;
        real   period_s;
        string text;
        string band_text;
        string period_text;
        bit    seen [BANDS];

        file = $fopen(line_file, "r");
        if (file == 0)
            $fatal(1, "close_tb: cannot open line file %s", line_file);

        // Icarus fails on string methods of array elements, so the two
        // words are kept in scalars.
        while ($fgets(text, file) > 0) begin
            row++;
            words       = 0;
            band_text   = "";
            period_text = "";
            for (int i = 0; i < text.len(); i++) begin
                if (is_space(text[i]))
                    continue;
                if (words == 0 && text[i] == "#")
                    break;
                if (i == 0 || is_space(text[i-1]))
                    words++;
                if (words == 1)
                    band_text = {band_text, text.substr(i, i)};
                else if (words == 2)
                    period_text = {period_text, text.substr(i, i)};
            end
            if (words == 0)
                continue;

            if (words != 2 || !is_number(band_text, 0) || !is_number(period_text, 1))
                $fatal(1, "close_tb: line file %s row %0d is not \"band period_s\"", line_file, row);
            code = band_text.atoi();
            void'($sscanf(period_text, "%f", period_s));
            if (band_text.len() > 2 || code >= BANDS)
                $fatal(1, "close_tb: line file %s row %0d gives band %s, beyond 0 to %0d",
                       line_file, row, band_text, BANDS - 1);
            if (seen[code])
                $fatal(1, "close_tb: line file %s gives band %0d twice", line_file, code);
            if (!(period_s > 0.0 && period_s < 1.0e-6))
                $fatal(1, "close_tb: line file %s band %0d period %s s is not between 0 and 1 us",
                       line_file, code, period_text);
            seen[code]      = 1'b1;
            period_ps[code] = period_s * 1.0e12;
        end
        $fclose(file);

        for (int band_code = 0; band_code < BANDS; band_code++)
            if (!seen[band_code])
                $fatal(1, "close_tb: line file %s has no band %0d", line_file, band_code);
    endtask

    // ==========================================================================
    // Toy line and sampler
    // ==========================================================================

    // tc runs at the line frequency over N while the counter is released,
    // with the period of the band at vmid, and is low otherwise. Its edges
    // are placed on an exact grid and rounded only to the picosecond, so
    // the search counts carry no drift of the rounding.
    wire running = pd === 1'b0 && restart === 1'b0 && !$isunknown({ratio, band});
    int  holds   = 0;
    int  hold_seen;
    real edge_ps;

    always @(running)
        if (!running) begin
            tc = 1'b0;
            holds++;
        end

    initial begin
        forever begin
            wait (running);
            hold_seen = holds;
            edge_ps   = $realtime;
            while (running && holds == hold_seen) begin
                edge_ps += 0.5 * (10 + 2 * ratio) * period_ps[band];
                #(edge_ps - $realtime);
                if (running && holds == hold_seen)
                    tc = ~tc;
            end
        end
    end

    // hit is set after each reference edge while injection and pump are on
    always @(posedge ref_clock) begin
        #HIT_DELAY_PS;
        hit = inj_en === 1'b1 && pump_en === 1'b1;
    end

    // ==========================================================================
    // Clock
    // ==========================================================================

    // Rising edges at 1 ns + k x 4 ns. Bus inputs change 1 ns before an edge.
    initial begin
        forever begin
            #(PERIOD_PS / 4) ref_clock = 1'b1;
            #(PERIOD_PS / 2) ref_clock = 1'b0;
            #(PERIOD_PS / 4);
        end
    end

    task automatic tick;
        @(posedge ref_clock);
        #(3 * PERIOD_PS / 4);
    endtask

    // ==========================================================================
    // Bus
    // ==========================================================================

    task automatic bus_access(input logic write, input logic [3:0] address,
                              input logic [7:0] write_data, output logic [7:0] read_data);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = write_data;
        tick();
        penable = 1'b1;
        #1;
        read_data = prdata;
        tick();
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    // ==========================================================================
    // Records and checks
    // ==========================================================================

    bit         released   = 1'b0;
    bit         closed     = 1'b0;
    bit         locked     = 1'b0;
    bit         enabled    = 1'b0;
    longint     last_rise_ps;
    longint     close_ps   = -1;
    longint     pump_en_ps = -1;
    longint     lock_ps    = -1;
    longint     clk_en_ps  = -1;
    logic [3:0] close_band;

    always @(posedge ref_clock)
        last_rise_ps = $time;

    always @(outputs)
        if (released && $isunknown(outputs))
            $fatal(1, "close_tb: output X or Z at %0d ps (%b)", $time, outputs);

    always @(posedge error)
        if (released)
            $fatal(1, "close_tb: error rose at %0d ps", $time);

    always @(posedge ref_lost)
        if (released)
            $fatal(1, "close_tb: ref_lost rose at %0d ps", $time);

    // Each fall of restart may be the close. It is taken as the close once
    // pump_en rises with restart still low.
    always @(negedge restart)
        if (released) begin
            if ($time != last_rise_ps || ref_clock !== 1'b1)
                $fatal(1, "close_tb: restart fell at %0d ps, off a rising reference edge", $time);
            close_ps   = $time;
            close_band = band;
            closed     = 1'b0;
            locked     = 1'b0;
            enabled    = 1'b0;
        end

    always @(posedge restart)
        closed = 1'b0;

    always @(posedge pump_en)
        if (released && close_ps >= 0 && restart === 1'b0 && !closed) begin
            pump_en_ps = $time;
            closed     = 1'b1;
        end

    always @(posedge lock)
        if (closed && !locked) begin
            lock_ps = $time;
            locked  = 1'b1;
        end

    always @(posedge clk_en)
        if (closed && !enabled) begin
            clk_en_ps = $time;
            enabled   = 1'b1;
        end

    // ==========================================================================
    // Run
    // ==========================================================================

    logic [7:0] search_count;
    logic [7:0] unused_data;
    bit         count_read = 1'b0;
    int         cycles     = 0;

    initial begin
        #100;
        rst_n = 1'b0;
        repeat (RESET_CYCLES) tick();
        rst_n    = 1'b1;
        released = 1'b1;
        if ($isunknown(outputs))
            $fatal(1, "close_tb: output X or Z at reset release (%b)", outputs);
        $monitor("pins %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                 $time, pd, restart, preset, inj_en, pump_en, ratio, band, clk_en);

        // The ref domain leaves reset two edges after rst_n, and a write
        // before that is lost. No band entry is valid after reset, so the
        // enable starts a search.
        repeat (4) tick();
        bus_access(1'b1, RATIO, 8'((n_ratio - 10) / 2), unused_data);
        bus_access(1'b1, CTRL, 8'h01, unused_data);

        // Run to 1 ns before the 16th rising edge after the close. COUNT is
        // read once the loop runs, because a read only drives prdata and
        // moves no state.
        while (!closed || $time < close_ps + TAIL_CYCLES * PERIOD_PS - PERIOD_PS / 4) begin
            if (!closed && cycles >= CLOSE_LIMIT_CYCLES)
                $fatal(1, "close_tb: no close within %0d reference periods of the enable", CLOSE_LIMIT_CYCLES);
            if (closed && !count_read) begin
                bus_access(1'b0, COUNT, 8'h00, search_count);
                count_read = 1'b1;
                cycles += 2;
            end else begin
                tick();
                cycles++;
            end
        end
        $monitoroff;

        $display("band_searched = %0d", close_band);
        $display("search_count = %0d", search_count);
        $display("close_ps = %0d", close_ps);
        $display("pump_en_ps = %0d", pump_en_ps);
        // lock_ps and clk_en_ps are left out when they have not risen by
        // the stop
        if (locked)
            $display("lock_ps = %0d", lock_ps);
        if (enabled)
            $display("clk_en_ps = %0d", clk_en_ps);
        $finish;
    end

endmodule
