// ==============================================================================
// sequencer.sv  start-up, calibration, lock and standby sequence
// ==============================================================================

module sequencer #(
    parameter int PRESET_CYCLES = 50,
    parameter int RELEASE       = 7,
    parameter int FLL_READ      = 50,
    parameter int FLAG_WINDOW   = 64,
    parameter int FLL_TIMEOUT   = 800,
    parameter int COUNT_SETTLE  = 4,
    parameter int WAKE_LOCK     = 50,
    parameter int MAX_STEPS     = 2,
    parameter int MAX_LOSSES    = 2,
    parameter int LOSS_WINDOW   = 4096
) (
    input  logic       clk,
    input  logic       rst_n,

    // Requests
    input  logic       enable,
    input  logic       standby,
    input  logic       override,
    input  logic [3:0] manual_band,

    // Analog flags, synchronised
    input  logic       fll_flag,
    input  logic       vt_low,
    input  logic       vt_high,
    input  logic       ref_lost,

    // Band search and lock detection
    output logic       search_start,
    input  logic       search_done,
    input  logic [3:0] search_code,
    output logic       lock_arm,
    output logic       lock_active,
    input  logic       lock_lost,
    input  logic       lock_steady,

    // Analog controls
    output logic [3:0] band,
    output logic       preset,
    output logic       vco_en,
    output logic       sspd_en,
    output logic       fll_en,
    output logic       fll_clr,
    output logic       drv_en,
    output logic       div_rst,
    output logic       vtmon_en,

    // Status
    output logic [3:0] state,
    output logic       locked,
    output logic       cal_fail,
    output logic       ref_lost_ack,
    output logic       ref_lost_event,
    output logic       lock_lost_event,
    output logic       research_event
);

    // ------------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------------

    localparam logic [3:0] RESET    = 4'd0;
    localparam logic [3:0] PRESET   = 4'd1;
    localparam logic [3:0] SEARCH   = 4'd2;
    localparam logic [3:0] FLL      = 4'd3;
    localparam logic [3:0] HANDOVER = 4'd4;
    localparam logic [3:0] LOCKED   = 4'd5;
    localparam logic [3:0] STANDBY  = 4'd6;
    localparam logic [3:0] WAKE     = 4'd7;
    localparam logic [3:0] FAIL     = 4'd8;

    localparam logic [3:0] MID_CODE = 4'b1000;

    // The flag synchroniser adds two cycles to the flag-free window
    localparam int HANDOVER_CYCLES = FLAG_WINDOW + 2;
    localparam int WAKE_CYCLES     = RELEASE + COUNT_SETTLE;

    logic [3:0] state_next;
    logic [6:0] timer;
    logic [6:0] timer_next;
    logic [9:0] fll_time;
    logic [9:0] fll_time_next;
    logic [3:0] band_next;
    logic [1:0] steps;
    logic [1:0] steps_next;
    logic       retried;
    logic       retried_next;
    logic [1:0] losses;
    logic [1:0] losses_next;
    logic [11:0] held;
    logic [11:0] held_next;
    logic       band_good;
    logic       band_good_next;
    logic       wake_mode;
    logic       wake_mode_next;
    logic       locked_next;
    logic       cal_fail_next;
    logic       ref_lost_rise;
    logic       vtmon_trip;
    logic       running;

    assign ref_lost_rise = ref_lost && !ref_lost_ack;
    assign vtmon_trip    = vt_low || vt_high;
    assign running       = state == FLL || state == HANDOVER || state == LOCKED || state == WAKE;

    // ------------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------------

    always_comb begin
        state_next      = state;
        timer_next      = &timer ? timer : timer + 1'b1;
        fll_time_next   = fll_time;
        band_next       = band;
        steps_next      = steps;
        retried_next    = retried;
        losses_next     = losses;
        band_good_next  = band_good;
        wake_mode_next  = wake_mode;
        locked_next     = locked;
        cal_fail_next   = cal_fail;
        search_start    = 1'b0;
        lock_arm        = 1'b0;
        lock_lost_event = 1'b0;
        research_event  = 1'b0;

        if (!enable) begin
            state_next     = RESET;
            timer_next     = '0;
            band_next      = MID_CODE;
            band_good_next = 1'b0;
            locked_next    = 1'b0;
            cal_fail_next  = 1'b0;

        end else if (standby && state != STANDBY && state != FAIL) begin
            state_next  = STANDBY;
            timer_next  = '0;
            locked_next = 1'b0;

        end else if (ref_lost_rise && (running || state == PRESET || state == SEARCH)) begin
            lock_lost_event = locked;
            locked_next     = 1'b0;
            band_good_next  = 1'b0;
            timer_next      = '0;
            if (running) begin
                state_next    = FLL;
                fll_time_next = '0;
                steps_next    = '0;
            end else begin
                state_next = PRESET;
                band_next  = override ? manual_band : MID_CODE;
            end

        end else begin
            case (state)
                RESET, STANDBY: begin
                    if (!standby) begin
                        timer_next = '0;
                        if (state == STANDBY && band_good) begin
                            state_next = WAKE;
                        end else begin
                            state_next     = PRESET;
                            band_next      = override ? manual_band : MID_CODE;
                            retried_next   = 1'b0;
                            losses_next    = '0;
                            band_good_next = 1'b0;
                            cal_fail_next  = 1'b0;
                        end
                    end
                end

                PRESET: begin
                    if (timer == 7'(PRESET_CYCLES - 1)) begin
                        timer_next = '0;
                        if (override) begin
                            state_next    = FLL;
                            band_next     = manual_band;
                            fll_time_next = '0;
                            steps_next    = '0;
                        end else begin
                            state_next   = SEARCH;
                            search_start = 1'b1;
                        end
                    end
                end

                SEARCH: begin
                    band_next = search_code;
                    if (search_done) begin
                        state_next    = FLL;
                        timer_next    = '0;
                        fll_time_next = '0;
                        steps_next    = '0;
                    end
                end

                FLL, HANDOVER: begin
                    fll_time_next = fll_time + 1'b1;
                    if (fll_time == 10'(FLL_TIMEOUT - 1)) begin
                        state_next = FAIL;
                    end else if (state == FLL && timer == 7'(FLL_READ - 1)) begin
                        timer_next = '0;
                        if (!vtmon_trip)
                            state_next = HANDOVER;
                    end else if (state == HANDOVER && fll_flag) begin
                        state_next = FLL;
                        timer_next = '0;
                    end else if (state == HANDOVER && timer == 7'(HANDOVER_CYCLES - 1)) begin
                        state_next     = LOCKED;
                        timer_next     = '0;
                        wake_mode_next = 1'b0;
                        lock_arm       = 1'b1;
                    end
                end

                LOCKED: begin
                    if (vtmon_trip || lock_lost) begin
                        lock_lost_event = locked;
                        locked_next     = 1'b0;
                        band_good_next  = 1'b0;
                        state_next      = FLL;
                        timer_next      = '0;
                        fll_time_next   = '0;
                        steps_next      = '0;
                        losses_next     = losses + 1'b1;
                        if (losses == 2'(MAX_LOSSES))
                            state_next = FAIL;
                    end else if (!locked && (wake_mode ? timer == 7'(WAKE_LOCK - COUNT_SETTLE - 1)
                                                       : lock_steady)) begin
                        locked_next    = 1'b1;
                        band_good_next = 1'b1;
                    end else if (locked && held == 12'(LOSS_WINDOW - 1)) begin
                        // Only a lock held for LOSS_WINDOW cycles clears the losses and
                        // the second search, so a loop that keeps losing lock ends in FAIL.
                        losses_next  = '0;
                        retried_next = 1'b0;
                    end
                end

                WAKE: begin
                    if (timer == 7'(WAKE_CYCLES - 1)) begin
                        state_next     = LOCKED;
                        timer_next     = '0;
                        wake_mode_next = 1'b1;
                        lock_arm       = 1'b1;
                    end
                end

                default: begin
                    state_next = FAIL;
                end
            endcase

            // Band steps on vtmon
            // A vtmon trip in FLL, or a loss of lock raised by vtmon, moves the
            // band one code toward the target. A step past an end code, a third
            // step or a time-out sends the sequence to FAIL below.
            if ((state == FLL && timer == 7'(FLL_READ - 1) && fll_time != 10'(FLL_TIMEOUT - 1)
                 || state == LOCKED) && vtmon_trip) begin
                if (override || steps_next == 2'(MAX_STEPS)
                    || (vt_low && band == 4'd15) || (vt_high && band == 4'd0)) begin
                    state_next = FAIL;
                end else begin
                    band_next      = vt_low ? band + 1'b1 : band - 1'b1;
                    steps_next     = steps_next + 1'b1;
                    band_good_next = 1'b0;
                end
            end

            // One more search before cal_fail
            if (state_next == FAIL && state != FAIL) begin
                timer_next     = '0;
                locked_next    = 1'b0;
                band_good_next = 1'b0;
                if (!retried && !override) begin
                    state_next     = PRESET;
                    band_next      = MID_CODE;
                    retried_next   = 1'b1;
                    losses_next    = '0;
                    research_event = 1'b1;
                end else begin
                    cal_fail_next = 1'b1;
                end
            end
        end

        // Lock held without a loss, saturating
        if (!locked_next)
            held_next = '0;
        else if (held == 12'(LOSS_WINDOW - 1))
            held_next = held;
        else
            held_next = held + 1'b1;
    end

    // ------------------------------------------------------------------------------
    // State registers
    // ------------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= RESET;
            timer        <= '0;
            fll_time     <= '0;
            band         <= MID_CODE;
            steps        <= '0;
            retried      <= 1'b0;
            losses       <= '0;
            held         <= '0;
            band_good    <= 1'b0;
            wake_mode    <= 1'b0;
            locked       <= 1'b0;
            cal_fail     <= 1'b0;
            ref_lost_ack <= 1'b0;
        end else begin
            state        <= state_next;
            timer        <= timer_next;
            fll_time     <= fll_time_next;
            band         <= band_next;
            steps        <= steps_next;
            retried      <= retried_next;
            losses       <= losses_next;
            held         <= held_next;
            band_good    <= band_good_next;
            wake_mode    <= wake_mode_next;
            locked       <= locked_next;
            cal_fail     <= cal_fail_next;
            ref_lost_ack <= ref_lost;
        end
    end

    assign ref_lost_event = ref_lost_rise;
    assign lock_active    = state == LOCKED;

    // ------------------------------------------------------------------------------
    // Analog controls
    // ------------------------------------------------------------------------------

    logic vco_next;
    logic starting;

    assign vco_next = state_next == PRESET || state_next == SEARCH || state_next == FLL
                      || state_next == HANDOVER || state_next == LOCKED || state_next == WAKE;
    assign starting = state_next == PRESET || state_next == WAKE;

    // The enables are decoded from the next state and registered, so the two
    // pumps change on the same clk_ref4 edge and cannot glitch on together.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            preset   <= 1'b0;
            vco_en   <= 1'b0;
            sspd_en  <= 1'b0;
            fll_en   <= 1'b0;
            fll_clr  <= 1'b1;
            drv_en   <= 1'b0;
            div_rst  <= 1'b1;
            vtmon_en <= 1'b0;
        end else begin
            vco_en   <= vco_next;
            drv_en   <= vco_next;
            preset   <= state_next == PRESET || state_next == SEARCH;
            div_rst  <= !vco_next || (starting && timer_next < 7'(RELEASE));
            sspd_en  <= state_next == LOCKED || (state_next == WAKE && timer_next >= 7'(RELEASE));
            fll_en   <= state_next == FLL || state_next == HANDOVER;
            fll_clr  <= state_next != HANDOVER;
            vtmon_en <= vco_next && !(state_next == PRESET || state_next == SEARCH);
        end
    end

endmodule
