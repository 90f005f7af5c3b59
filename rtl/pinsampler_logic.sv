// ==============================================================================
// pinsampler_logic.sv  control logic of the PLL
// ==============================================================================

module pinsampler_logic (
    input  logic        rst_n,
    input  logic        standby,

    // Clocks and feedback divider state
    input  logic        clk_ref4,
    input  logic        clk_fb4,
    input  logic        fb_q0,
    input  logic        fb_q1,

    // Analog flags
    input  logic        vt_low,
    input  logic        vt_high,
    input  logic        fll_flag,

    // Analog controls
    output logic [3:0]  band,
    output logic        preset,
    output logic        bias_en,
    output logic        vco_en,
    output logic        sspd_en,
    output logic        fll_en,
    output logic        fll_clr,
    output logic        drv_en,
    output logic        div_rst,
    output logic        vtmon_en,

    // Status
    output logic        locked,
    output logic        cal_fail,
    output logic        ref_lost,

    // Register bus
    output logic        pclk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata
);

    localparam int UPPER_WIDTH = 10;
    localparam int COUNT_WIDTH = UPPER_WIDTH + 2;

    logic                   rst_ref_n;
    logic                   rst_fb_n;
    logic                   standby_pin;
    logic                   fll_flag_sync;
    logic                   vt_low_sync;
    logic                   vt_high_sync;
    logic                   ref_lost_sync;
    logic [UPPER_WIDTH-1:0] wrap_gray;
    logic [UPPER_WIDTH-1:0] held_gray;
    logic [COUNT_WIDTH-1:0] fb_count;
    logic                   ref_toggle;
    logic                   ref_lost_ack;

    logic                   enable;
    logic                   standby_register;
    logic                   override;
    logic [3:0]             manual_band;

    logic                   search_start;
    logic                   search_done;
    logic [3:0]             search_code;
    logic [COUNT_WIDTH-1:0] last_count;
    logic                   lock_arm;
    logic                   lock_active;
    logic                   lock_lost;
    logic                   lock_steady;

    logic [3:0]             state;
    logic                   sspd_on;
    logic                   fll_on;
    logic                   locked_state;
    logic                   ref_lost_event;
    logic                   lock_lost_event;
    logic                   research_event;

    // ------------------------------------------------------------------------------
    // Resets and synchronisers
    // ------------------------------------------------------------------------------

    reset_sync ref_reset (
        .clk        (clk_ref4),
        .rst_n      (rst_n),
        .rst_n_sync (rst_ref_n)
    );

    reset_sync fb_reset (
        .clk        (clk_fb4),
        .rst_n      (rst_n),
        .rst_n_sync (rst_fb_n)
    );

    bit_sync #(.WIDTH(5)) flags (
        .clk   (clk_ref4),
        .rst_n (rst_ref_n),
        .in    ({standby, fll_flag, vt_low, vt_high, ref_lost}),
        .out   ({standby_pin, fll_flag_sync, vt_low_sync, vt_high_sync, ref_lost_sync})
    );

    // ------------------------------------------------------------------------------
    // Feedback count
    // ------------------------------------------------------------------------------

    feedback_counter #(.WIDTH(UPPER_WIDTH)) counter (
        .clk_fb4   (clk_fb4),
        .rst_n     (rst_fb_n),
        .wrap_gray (wrap_gray),
        .held_gray (held_gray)
    );

    count_capture #(.WIDTH(UPPER_WIDTH)) capture (
        .clk       (clk_ref4),
        .rst_n     (rst_ref_n),
        .fb_q0     (fb_q0),
        .fb_q1     (fb_q1),
        .wrap_gray (wrap_gray),
        .held_gray (held_gray),
        .count     (fb_count)
    );

    // ------------------------------------------------------------------------------
    // Reference watchdog
    // ------------------------------------------------------------------------------

    always_ff @(posedge clk_ref4 or negedge rst_ref_n) begin
        if (!rst_ref_n)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= !ref_toggle;
    end

    ref_watchdog watchdog (
        .clk_fb4    (clk_fb4),
        .rst_n      (rst_fb_n),
        .ref_toggle (ref_toggle),
        .ack        (ref_lost_ack),
        .ref_lost   (ref_lost)
    );

    // ------------------------------------------------------------------------------
    // Band search and lock detection
    // ------------------------------------------------------------------------------

    band_search #(.COUNT_WIDTH(COUNT_WIDTH)) search (
        .clk        (clk_ref4),
        .rst_n      (rst_ref_n),
        .start      (search_start),
        .count      (fb_count),
        .code       (search_code),
        .done       (search_done),
        .last_count (last_count)
    );

    lock_detect #(.COUNT_WIDTH(COUNT_WIDTH)) detect (
        .clk    (clk_ref4),
        .rst_n  (rst_ref_n),
        .arm    (lock_arm),
        .active (lock_active),
        .count  (fb_count),
        .lost   (lock_lost),
        .steady (lock_steady)
    );

    // ------------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------------

    sequencer control (
        .clk             (clk_ref4),
        .rst_n           (rst_ref_n),
        .enable          (enable),
        .standby         (standby_pin || standby_register),
        .override        (override),
        .manual_band     (manual_band),
        .fll_flag        (fll_flag_sync),
        .vt_low          (vt_low_sync),
        .vt_high         (vt_high_sync),
        .ref_lost        (ref_lost_sync),
        .search_start    (search_start),
        .search_done     (search_done),
        .search_code     (search_code),
        .lock_arm        (lock_arm),
        .lock_active     (lock_active),
        .lock_lost       (lock_lost),
        .lock_steady     (lock_steady),
        .band            (band),
        .preset          (preset),
        .vco_en          (vco_en),
        .sspd_en         (sspd_on),
        .fll_en          (fll_on),
        .fll_clr         (fll_clr),
        .drv_en          (drv_en),
        .div_rst         (div_rst),
        .vtmon_en        (vtmon_en),
        .state           (state),
        .locked          (locked_state),
        .cal_fail        (cal_fail),
        .ref_lost_ack    (ref_lost_ack),
        .ref_lost_event  (ref_lost_event),
        .lock_lost_event (lock_lost_event),
        .research_event  (research_event)
    );

    // The watchdog acts on the outputs directly, because the clk_ref4 logic
    // is frozen while the reference is stopped.
    assign sspd_en = sspd_on && !ref_lost;
    assign fll_en  = fll_on && !ref_lost;
    assign locked  = locked_state && !ref_lost;
    assign bias_en = 1'b1;

    // ------------------------------------------------------------------------------
    // Register bus
    // ------------------------------------------------------------------------------

    assign pclk = clk_ref4;

    registers bus (
        .clk             (clk_ref4),
        .rst_n           (rst_ref_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .enable          (enable),
        .standby         (standby_register),
        .override        (override),
        .manual_band     (manual_band),
        .state           (state),
        .band            (band),
        .locked          (locked),
        .cal_fail        (cal_fail),
        .ref_lost        (ref_lost_sync),
        .last_count      (last_count),
        .ref_lost_event  (ref_lost_event),
        .lock_lost_event (lock_lost_event),
        .research_event  (research_event)
    );

endmodule
