// ==============================================================================
// reset_test.sv  unknown outputs after reset, plain Icarus
// ==============================================================================

`timescale 1ps / 1ps

module reset_test;

    localparam int REF_HALF = 5000;
    localparam int FB_HALF  = 4900;
    localparam int OUTPUTS  = 33;
    localparam int PATTERNS = 6;

    logic        rst_n;
    logic        standby;
    logic        clk_ref4;
    logic        clk_fb4;
    logic        fb_q0;
    logic        fb_q1;
    logic        vt_low;
    logic        vt_high;
    logic        fll_flag;
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [3:0]  paddr;
    logic [15:0] pwdata;

    logic [3:0]  band;
    logic        preset;
    logic        bias_en;
    logic        vco_en;
    logic        sspd_en;
    logic        fll_en;
    logic        fll_clr;
    logic        drv_en;
    logic        div_rst;
    logic        vtmon_en;
    logic        locked;
    logic        cal_fail;
    logic        ref_lost;
    logic        pclk;
    logic [15:0] prdata;

    logic [OUTPUTS-1:0] outputs;
    logic [OUTPUTS-1:0] unknown;
    logic               fb_running;
    logic               fb_value;
    int                 pattern;
    int                 checks;

    pinsampler_logic dut (.*);

    assign outputs = {band, preset, bias_en, vco_en, sspd_en, fll_en, fll_clr, drv_en, div_rst,
                      vtmon_en, locked, cal_fail, ref_lost, pclk, prdata};

    // ------------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------------

    initial begin
        clk_ref4 = 1'b0;
        forever #REF_HALF clk_ref4 = !clk_ref4;
    end

    initial begin
        clk_fb4 = 1'b0;
        forever begin
            #FB_HALF;
            clk_fb4 = fb_running ? (clk_fb4 === 1'b1 ? 1'b0 : 1'b1) : fb_value;
        end
    end

    // ------------------------------------------------------------------------------
    // Input patterns
    // ------------------------------------------------------------------------------

    // Patterns 0 to 3 hold every input at 0 or at 1, with clk_fb4 stopped
    // or running. Patterns 4 and 5 leave unknown the inputs that may be: the
    // feedback divider and its clock, the vtmon and dzpump flags, and every
    // bus input but psel.
    task automatic apply(input int number);
        logic value;
        value      = number % 2 == 1;
        fb_running = number == 2 || number == 3 || number == 5;
        fb_value   = number >= 4 ? 1'bx : value;
        standby    = number >= 4 ? 1'b0 : value;
        fb_q0      = number >= 4 ? 1'bx : value;
        fb_q1      = number >= 4 ? 1'bx : value;
        vt_low     = number >= 4 ? 1'bx : value;
        vt_high    = number >= 4 ? 1'bx : value;
        fll_flag   = number >= 4 ? 1'bx : value;
        psel       = number >= 4 ? 1'b0 : value;
        penable    = number >= 4 ? 1'bx : value;
        pwrite     = number >= 4 ? 1'bx : value;
        paddr      = number >= 4 ? 'x : {4{value}};
        pwdata     = number >= 4 ? 'x : {16{value}};
    endtask

    task automatic check(input int number, input string moment);
        if ($isunknown(outputs)) begin
            for (int i = 0; i < OUTPUTS; i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
            $display("pattern %0d %s: outputs %b", number, moment, outputs);
        end
        checks++;
    endtask

    // ------------------------------------------------------------------------------
    // Reset, release and checks
    // ------------------------------------------------------------------------------

    initial begin
        unknown    = '0;
        checks     = 0;
        fb_running = 1'b0;
        fb_value   = 1'b0;
        rst_n      = 1'b0;
        apply(0);

        for (pattern = 0; pattern < PATTERNS; pattern++) begin
            rst_n = 1'b0;
            apply(pattern);
            #(7 * REF_HALF + 1234);
            check(pattern, "in reset");

            @(negedge clk_ref4);
            #(REF_HALF / 3);
            rst_n = 1'b1;
            for (int cycle = 1; cycle <= 200; cycle++) begin
                @(negedge clk_ref4);
                check(pattern, $sformatf("cycle %0d after release", cycle));
            end
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
