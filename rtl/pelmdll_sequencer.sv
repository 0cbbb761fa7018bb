// ==============================================================================
// pelmdll_sequencer.sv    Start-up, search, close and relock sequence
// ==============================================================================

`timescale 1ns / 1ps

module pelmdll_sequencer #(
    parameter int BIAS_SETTLE_CYCLES  = 100,
    parameter int PUMP_SETTLE_CYCLES  = 100,
    parameter int LOCK_TIMEOUT_CYCLES = 250,
    parameter int LOCK_BLANK_CYCLES   = 3,
    parameter int LOAD_CYCLES         = 2
) (
    input  logic        clk,
    input  logic        rst_n,

    // Registers
    input  logic        enable,
    input  logic        cal_request,
    input  logic        ratio_changed,
    input  logic [2:0]  ratio_select,
    input  logic [4:0]  band_valid,
    input  logic [19:0] band_codes,
    output logic        table_write,
    output logic [2:0]  table_index,
    output logic [3:0]  table_code,
    output logic        table_valid,
    output logic        set_search_error,
    output logic        set_timeout,
    output logic        set_lock_lost,
    output logic        set_ref_lost,
    output logic        busy,
    output logic        calibrating,

    // Band search
    output logic        search_init,
    output logic        search_run,
    output logic [2:0]  search_ratio,
    input  logic [3:0]  search_trial,
    input  logic        search_done,
    input  logic        search_pass,
    input  logic [3:0]  search_code,

    // Lock detector
    output logic        lock_clear,
    output logic        lock_sample,
    input  logic        lock,
    input  logic        loss,

    // Watchdog, synchronised lost and gap and their acknowledgement
    input  logic        lost,
    input  logic        gap,
    output logic        ack,

    // Analog controls
    output logic        pd,
    output logic        restart,
    output logic        inj_en,
    output logic        pump_en,
    output logic        preset,
    output logic [2:0]  ratio,
    output logic [3:0]  band
);

    // ==========================================================================
    // Timer
    // ==========================================================================

    function automatic int max_of(input int a, input int b);
        return a > b ? a : b;
    endfunction

    localparam int TIMER_MAX  = max_of(max_of(BIAS_SETTLE_CYCLES, PUMP_SETTLE_CYCLES),
                                       max_of(LOCK_TIMEOUT_CYCLES, LOAD_CYCLES));
    localparam int TIMER_BITS = $clog2(TIMER_MAX + 1);

    localparam logic [TIMER_BITS-1:0] BIAS_LAST    = TIMER_BITS'(BIAS_SETTLE_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] PUMP_LAST    = TIMER_BITS'(PUMP_SETTLE_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] TIMEOUT_LAST = TIMER_BITS'(LOCK_TIMEOUT_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] LOAD_LAST    = TIMER_BITS'(LOAD_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] BLANK        = TIMER_BITS'(LOCK_BLANK_CYCLES);

    // ==========================================================================
    // States
    // ==========================================================================

    typedef enum logic [3:0] {
        OFF,
        BIAS,
        RECOVER,
        SETTLE,
        SEARCH,
        LOAD,
        OPEN,
        RUN,
        SWITCH,
        FAIL
    } state_t;

    state_t                state;
    state_t                state_next;
    logic [TIMER_BITS-1:0] timer;
    logic                  timer_restart;
    logic                  cal_pending;
    logic                  cal_pending_next;
    logic                  cal_active;
    logic                  cal_active_next;
    logic [2:0]            cal_index;
    logic [2:0]            cal_index_next;
    logic                  retried;
    logic                  retried_next;
    logic [2:0]            search_ratio_next;
    logic                  dispatch;
    logic                  dispatch_may_search;
    logic                  same_state_restart;
    logic                  inj_late;
    logic                  inj_allowed;
    logic                  preset_late;
    logic                  preset_load;
    logic                  switching;
    logic                  selected_valid;
    logic                  missing;
    logic [3:0]            selected_code;

    assign missing = lost | gap;

    // The search result of this cycle counts as written already
    assign selected_valid = table_write && table_index == ratio_select ? table_valid
                                                                      : band_valid[ratio_select];
    assign selected_code  = band_codes[4 * ratio_select +: 4];

    assign table_index = search_ratio;
    assign table_code  = search_code;
    assign table_valid = search_pass;

    // ==========================================================================
    // Next state
    // ==========================================================================

    always_comb begin
        state_next          = state;
        cal_pending_next    = cal_pending | cal_request;
        cal_active_next     = cal_active;
        cal_index_next      = cal_index;
        retried_next        = retried & ~lock & ~ratio_changed;
        search_init         = 1'b0;
        search_ratio_next   = search_ratio;
        table_write         = 1'b0;
        set_search_error    = 1'b0;
        set_timeout         = 1'b0;
        set_lock_lost       = 1'b0;
        dispatch            = 1'b0;
        dispatch_may_search = 1'b1;
        same_state_restart  = 1'b0;

        if (!enable) begin
            state_next       = OFF;
            cal_pending_next = cal_pending | cal_request | cal_active;
            cal_active_next  = 1'b0;

        // A calibration cut by a reference loss runs again from its start
        end else if (missing && state != OFF && state != FAIL && state != RECOVER) begin
            state_next       = RECOVER;
            set_lock_lost    = lock;
            cal_pending_next = cal_pending | cal_request | cal_active;
            cal_active_next  = 1'b0;

        end else begin
            case (state)
                OFF: begin
                    state_next   = BIAS;
                    retried_next = 1'b0;
                end

                BIAS:
                    if (timer == BIAS_LAST)
                        dispatch = 1'b1;

                RECOVER:
                    if (!missing)
                        state_next = SETTLE;
                    else if (timer == TIMEOUT_LAST) begin
                        state_next  = FAIL;
                        set_timeout = 1'b1;
                    end

                SETTLE:
                    if (timer == PUMP_LAST)
                        dispatch = 1'b1;

                SEARCH:
                    // A single search gives way to a ratio write or a
                    // calibration, while a calibration runs to its end.
                    if (!cal_active && (ratio_changed || cal_pending))
                        dispatch = 1'b1;
                    else if (search_done) begin
                        table_write      = 1'b1;
                        set_search_error = !search_pass;
                        if (!cal_active) begin
                            if (search_pass)
                                state_next = LOAD;
                            else
                                state_next = FAIL;
                        end else if (cal_index == 3'd4) begin
                            cal_active_next     = 1'b0;
                            dispatch            = 1'b1;
                            dispatch_may_search = 1'b0;
                        end else begin
                            cal_index_next    = cal_index + 1'b1;
                            search_init       = 1'b1;
                            search_ratio_next = cal_index + 1'b1;
                        end
                    end

                LOAD:
                    if (ratio_changed || cal_pending)
                        dispatch = 1'b1;
                    else if (timer == LOAD_LAST)
                        state_next = RUN;

                OPEN:
                    if (ratio_changed || cal_pending)
                        dispatch = 1'b1;
                    else
                        state_next = LOAD;

                RUN:
                    if (cal_pending)
                        dispatch = 1'b1;
                    else if (ratio_changed) begin
                        if (band_valid[ratio_select])
                            state_next = SWITCH;
                        else
                            dispatch = 1'b1;
                    end else if (loss) begin
                        state_next    = OPEN;
                        set_lock_lost = 1'b1;
                    end else if (!lock && timer == TIMEOUT_LAST) begin
                        set_timeout = 1'b1;
                        if (retried)
                            state_next = FAIL;
                        else begin
                            retried_next      = 1'b1;
                            state_next        = SEARCH;
                            search_init       = 1'b1;
                            search_ratio_next = ratio_select;
                        end
                    end

                // One cycle: the new codes leave on its falling edge and are
                // loaded after the injection at its end.
                SWITCH:
                    if (cal_pending)
                        dispatch = 1'b1;
                    else if (ratio_changed) begin
                        if (band_valid[ratio_select])
                            same_state_restart = 1'b1;
                        else
                            dispatch = 1'b1;
                    end else
                        state_next = RUN;

                FAIL:
                    if (ratio_changed || cal_pending)
                        dispatch = 1'b1;

                default:
                    state_next = OFF;
            endcase
        end

        // Calibration first, then the stored code, then a search
        if (dispatch) begin
            if (cal_pending_next) begin
                cal_pending_next  = 1'b0;
                cal_active_next   = 1'b1;
                cal_index_next    = 3'd0;
                state_next        = SEARCH;
                search_init       = 1'b1;
                search_ratio_next = 3'd0;
            end else if (selected_valid) begin
                state_next         = LOAD;
                same_state_restart = state == LOAD;
            end else if (dispatch_may_search) begin
                state_next        = SEARCH;
                search_init       = 1'b1;
                search_ratio_next = ratio_select;
            end else
                state_next = FAIL;
        end

        timer_restart = state_next != state || search_init || same_state_restart;
    end

    // ==========================================================================
    // State registers and ref-edge outputs
    // ==========================================================================

    // restart leaves on the rising edge, so the counter is released a flop
    // delay after the reference edge that closes the loop.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            cal_pending  <= 1'b0;
            cal_active   <= 1'b0;
            cal_index    <= '0;
            retried      <= 1'b0;
            search_ratio <= '0;
            ack          <= 1'b0;
            pd           <= 1'b1;
            restart      <= 1'b1;
            inj_allowed  <= 1'b1;
            preset_load  <= 1'b0;
        end else begin
            state        <= state_next;
            timer        <= timer_restart ? '0 : (&timer ? timer : timer + 1'b1);
            cal_pending  <= cal_pending_next;
            cal_active   <= cal_active_next;
            cal_index    <= cal_index_next;
            retried      <= retried_next;
            search_ratio <= search_ratio_next;
            ack          <= missing && (state == OFF || state == FAIL || state == RECOVER);
            pd           <= state_next == OFF;
            restart      <= state_next == OFF || state_next == BIAS || state_next == LOAD;
            inj_allowed  <= state_next != SEARCH;
            preset_load  <= state == SWITCH && state_next == RUN;
        end
    end

    // ==========================================================================
    // Falling-edge outputs
    // ==========================================================================

    // Codes, injection, pump and preset leave on the falling edge, half a
    // reference period after the state that sets them. The codes then reach
    // the analog top well before its load instant, which follows the rising
    // edge, and the PFD is enabled away from a reference edge. They are held
    // while the loop runs, so a band register write waits for the next close.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            inj_late    <= 1'b1;
            pump_en     <= 1'b0;
            preset_late <= 1'b1;
            switching   <= 1'b0;
            ratio       <= '0;
            band        <= '0;
        end else begin
            inj_late    <= restart || state == RUN || state == SWITCH;
            pump_en     <= state == RUN;
            preset_late <= state != RUN && state != SWITCH;
            switching   <= state == SWITCH;
            if (state == SEARCH) begin
                ratio <= '0;
                band  <= search_trial;
            end else if (state != RUN) begin
                ratio <= ratio_select;
                band  <= selected_code;
            end
        end
    end

    // inj_en is high whenever restart is, so the line's mux passes ref while
    // the counter is held and the ring leaves restart in step with the
    // reference edge that releases it. It leaves on the falling edge as the
    // other controls do, except into a search, where it falls on the rising
    // edge that releases the counter, so a search never starts injected.
    assign inj_en = inj_late & inj_allowed;

    // On a ratio change the old ratio's last count runs with vctrl held at its
    // own lock point. Preset rises only on the rising edge that ends SWITCH,
    // whose injection loads the new codes, and falls with the pump's return
    // half a period later, so the pump is off for one reference period.
    assign preset = preset_late | (preset_load & switching);

    // ==========================================================================
    // Search, lock detector and status
    // ==========================================================================

    assign search_run   = state == SEARCH;
    assign lock_clear   = state_next != RUN;
    assign lock_sample  = state == RUN && timer >= BLANK;
    assign set_ref_lost = lost;
    assign busy         = state != OFF && state != FAIL && !(state == RUN && lock);
    assign calibrating  = cal_pending | cal_active;

endmodule
