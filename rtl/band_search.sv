// ==============================================================================
// band_search.sv  binary band search on the feedback count
// ==============================================================================

module band_search #(
    parameter int COUNT_WIDTH = 12,
    parameter int SETTLE      = 16,
    parameter int WINDOW      = 256,
    parameter int THRESHOLD   = 1020
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic [COUNT_WIDTH-1:0] count,
    output logic [3:0]             code,
    output logic                   done,
    output logic [COUNT_WIDTH-1:0] last_count
);

    localparam int TIMER_WIDTH = $clog2(SETTLE + WINDOW);

    logic                   busy;
    logic [1:0]             bit_index;
    logic [TIMER_WIDTH-1:0] timer;
    logic [COUNT_WIDTH-1:0] start_count;
    logic [COUNT_WIDTH-1:0] window_count;
    logic                   fast_enough;

    assign window_count = count - start_count;

    // Code 0 is the highest band, so a fast enough VCO keeps the trial bit
    assign fast_enough = window_count >= THRESHOLD[COUNT_WIDTH-1:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy        <= 1'b0;
            bit_index   <= '0;
            timer       <= '0;
            start_count <= '0;
            last_count  <= '0;
            code        <= 4'b1000;
            done        <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                busy      <= 1'b1;
                bit_index <= 2'd3;
                timer     <= '0;
                code      <= 4'b1000;
            end else if (busy) begin
                timer <= timer + 1'b1;

                if (timer == TIMER_WIDTH'(SETTLE - 1))
                    start_count <= count;

                if (timer == TIMER_WIDTH'(SETTLE + WINDOW - 1)) begin
                    last_count      <= window_count;
                    code[bit_index] <= fast_enough;
                    timer           <= '0;
                    if (bit_index == 2'd0) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        bit_index              <= bit_index - 1'b1;
                        code[bit_index - 2'd1] <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
