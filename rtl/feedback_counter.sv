// ==============================================================================
// feedback_counter.sv  Gray upper count of the feedback on clk_fb4
// ==============================================================================

module feedback_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk_fb4,
    input  logic             rst_n,
    output logic [WIDTH-1:0] wrap_gray,
    output logic [WIDTH-1:0] held_gray
);

    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    assign count_next = count + 1'b1;

    // Falling edge: the Johnson bits wrap from state 3 to 0
    always_ff @(negedge clk_fb4 or negedge rst_n) begin
        if (!rst_n) begin
            count     <= '0;
            wrap_gray <= '0;
        end else begin
            count     <= count_next;
            wrap_gray <= count_next ^ (count_next >> 1);
        end
    end

    // Copy on the rising edge, half a clk_fb4 period from any change. It
    // reads one less than the count in Johnson states 0 and 1, whatever the
    // state at the release of reset.
    always_ff @(posedge clk_fb4 or negedge rst_n) begin
        if (!rst_n)
            held_gray <= '0;
        else
            held_gray <= wrap_gray;
    end

endmodule
