// ==============================================================================
// pelmdll_band_search.sv    Band search by counting tc
// ==============================================================================

`timescale 1ns / 1ps

module pelmdll_band_search #(
    parameter int TC_BITS       = 10,
    parameter int SETTLE_CYCLES = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               init,
    input  logic               run,
    input  logic [2:0]         ratio,
    input  logic [TC_BITS-1:0] tc_count,
    output logic [3:0]         trial,
    output logic               counted,
    output logic [TC_BITS-1:0] count,
    output logic               done,
    output logic               pass,
    output logic [3:0]         code
);

    // ==========================================================================
    // Target
    // ==========================================================================

    // Counts are compared in fifths, so the target 6.4 N becomes 32 N
    localparam int COUNT_CYCLES = 64;
    localparam int SCALED_BITS  = TC_BITS + 4;

    // tc_count lags tc by the two flops of its synchroniser, and the band
    // leaves on the falling edge, so the count starts three cycles later than
    // the settling alone would need.
    localparam int SYNC_CYCLES = 3;
    localparam int WAIT_CYCLES = SETTLE_CYCLES + SYNC_CYCLES;
    localparam int TIMER_BITS  = $clog2((WAIT_CYCLES > COUNT_CYCLES ? WAIT_CYCLES : COUNT_CYCLES) + 1);
    localparam logic [TIMER_BITS-1:0] WAIT_LAST  = TIMER_BITS'(WAIT_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] COUNT_LAST = TIMER_BITS'(COUNT_CYCLES - 1);
    localparam logic signed [SCALED_BITS-1:0] FIVE = SCALED_BITS'(5);

    logic signed [SCALED_BITS-1:0] target;

    assign target = SCALED_BITS'(32 * (10 + 2 * int'(ratio)));

    // ==========================================================================
    // State
    // ==========================================================================

    typedef enum logic [1:0] {
        SETTLE,
        COUNT,
        FINISHED
    } phase_t;

    phase_t                        phase;
    logic [TIMER_BITS-1:0]         timer;
    logic [2:0]                    step;
    logic [3:0]                    approximation;
    logic [TC_BITS-1:0]            start;
    logic [3:0]                    first_code;
    logic signed [SCALED_BITS-1:0] first_error;

    // ==========================================================================
    // Evaluation of one count
    // ==========================================================================

    logic [TC_BITS-1:0]            measured;
    logic signed [SCALED_BITS-1:0] error;
    logic signed [SCALED_BITS-1:0] error_abs;
    logic signed [SCALED_BITS-1:0] first_abs;
    logic                          keep;
    logic [3:0]                    kept;
    logic [3:0]                    bit_next;
    logic                          pick_first;
    logic [3:0]                    best_code;
    logic signed [SCALED_BITS-1:0] pair_step;
    logic signed [SCALED_BITS-1:0] best_abs;
    logic                          best_fails;

    // A faster band gives a higher count. A trial bit is kept when the count
    // is at or below the target, so the four steps end on the highest code
    // whose count does not exceed the target.
    assign measured  = tc_count - start;
    assign error     = $signed({{(SCALED_BITS - TC_BITS){1'b0}}, measured}) * FIVE - target;
    assign error_abs = error < 0 ? -error : error;
    assign first_abs = first_error < 0 ? -first_error : first_error;
    assign keep      = error <= 0;
    assign kept      = keep ? trial : approximation;
    assign bit_next  = 4'b0100 >> step;

    // The fifth count decides between the pair, the slower code on a tie
    assign pick_first = first_code < trial ? first_abs <= error_abs : first_abs < error_abs;
    assign best_code  = pick_first ? first_code : trial;

    // An end code passes while the target lies within half the pair's step
    // beyond it, the bound that holds between any two codes. Inside the pair
    // the nearer code is never further than that.
    assign pair_step  = first_error > error ? first_error - error : error - first_error;
    assign best_abs   = pick_first ? first_abs : error_abs;
    assign best_fails = (best_code == 4'd0 || best_code == 4'd15) && 2 * int'(best_abs) > int'(pair_step);

    // ==========================================================================
    // Sequence
    // ==========================================================================

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= SETTLE;
            timer         <= '0;
            step          <= '0;
            approximation <= '0;
            trial         <= 4'd8;
            start         <= '0;
            first_code    <= '0;
            first_error   <= '0;
            counted       <= 1'b0;
            count         <= '0;
            done          <= 1'b0;
            pass          <= 1'b0;
            code          <= '0;
        end else begin
            counted <= 1'b0;
            done    <= 1'b0;

            if (init) begin
                phase         <= SETTLE;
                timer         <= '0;
                step          <= '0;
                approximation <= '0;
                trial         <= 4'd8;
            end else if (run) begin
                case (phase)
                    SETTLE: begin
                        timer <= timer + 1'b1;
                        if (timer == WAIT_LAST) begin
                            start <= tc_count;
                            timer <= '0;
                            phase <= COUNT;
                        end
                    end

                    COUNT: begin
                        timer <= timer + 1'b1;
                        if (timer == COUNT_LAST) begin
                            timer   <= '0;
                            phase   <= SETTLE;
                            counted <= 1'b1;
                            count   <= measured;
                            step    <= step + 1'b1;

                            if (step < 3'd3) begin
                                approximation <= kept;
                                trial         <= kept | bit_next;
                            end else if (step == 3'd3) begin
                                // The last trial is odd, so its partner is the
                                // code above when it was kept, else the one
                                // below. Code 15 has none above, so code 14 is
                                // counted to give the step beyond it.
                                approximation <= kept;
                                first_code    <= trial;
                                first_error   <= error;
                                trial         <= keep && trial != 4'd15 ? trial + 1'b1 : trial - 1'b1;
                            end else begin
                                phase <= FINISHED;
                                done  <= 1'b1;
                                pass  <= !best_fails;
                                code  <= best_code;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
