// ==============================================================================
// count_capture.sv  feedback count sampled into clk_ref4
// ==============================================================================

module count_capture #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             fb_q0,
    input  logic             fb_q1,
    input  logic [WIDTH-1:0] wrap_gray,
    input  logic [WIDTH-1:0] held_gray,
    output logic [WIDTH+1:0] count
);

    logic [WIDTH-1:0] wrap_sync;
    logic [WIDTH-1:0] held_sync;
    logic             q0_sync;
    logic             q1_sync;
    logic [WIDTH-1:0] wrap;
    logic [WIDTH-1:0] held;
    logic [WIDTH-1:0] upper;

    bit_sync #(.WIDTH(2 * WIDTH + 2)) sampler (
        .clk   (clk),
        .rst_n (rst_n),
        .in    ({wrap_gray, held_gray, fb_q1, fb_q0}),
        .out   ({wrap_sync, held_sync, q1_sync, q0_sync})
    );

    for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
        assign wrap[i] = ^wrap_sync[WIDTH-1:i];
        assign held[i] = ^held_sync[WIDTH-1:i];
    end

    // Copy selection
    // The wrap count changes just after fb_q1 falls and the held copy just
    // after it rises, each a buffer and a flip-flop delay late. The copy that
    // changed half a clk_fb4 period before the sampled fb_q1 level is stable,
    // which holds while clk_fb4 lags fb_q1 by less than half its period.
    assign upper = q1_sync ? wrap : held + 1'b1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else
            count <= {upper, q1_sync, q1_sync ^ q0_sync};
    end

endmodule
