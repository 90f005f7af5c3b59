// ==============================================================================
// lock_detect.sv  running count difference against clk_ref4
// ==============================================================================

module lock_detect #(
    parameter int COUNT_WIDTH = 12,
    parameter int WINDOW      = 64,
    parameter int WINDOWS     = 4
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   arm,
    input  logic                   active,
    input  logic [COUNT_WIDTH-1:0] count,
    output logic                   lost,
    output logic                   steady
);

    localparam int TIMER_WIDTH = $clog2(WINDOW);

    logic [COUNT_WIDTH-1:0] expected;
    logic [COUNT_WIDTH-1:0] difference;
    logic                   outside;
    logic [TIMER_WIDTH-1:0] timer;
    logic [2:0]             windows;

    // A difference of one count is the ambiguity of the crossing, not an error
    assign difference = count - expected;
    assign outside    = !(difference == '0 || difference == 1 || difference == '1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expected <= '0;
            timer    <= '0;
            windows  <= '0;
            lost     <= 1'b0;
        end else if (arm) begin
            expected <= count + COUNT_WIDTH'(4);
            timer    <= '0;
            windows  <= '0;
            lost     <= 1'b0;
        end else if (active) begin
            // Four feedback cycles per clk_ref4 cycle in lock
            expected <= expected + COUNT_WIDTH'(4);
            timer    <= timer + 1'b1;
            if (&timer && windows != WINDOWS[2:0])
                windows <= windows + 1'b1;
            if (outside)
                lost <= 1'b1;
        end
    end

    assign steady = windows == WINDOWS[2:0] && !lost;

endmodule
