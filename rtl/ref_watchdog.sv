// ==============================================================================
// ref_watchdog.sv  stopped-reference detection on clk_fb4
// ==============================================================================

module ref_watchdog #(
    parameter int LIMIT = 16
) (
    input  logic clk_fb4,
    input  logic rst_n,
    input  logic ref_toggle,
    input  logic ack,
    output logic ref_lost
);

    logic       toggle_sync;
    logic       toggle_seen;
    logic       ack_sync;
    logic [4:0] idle;
    logic       moving;

    bit_sync #(.WIDTH(2)) sampler (
        .clk   (clk_fb4),
        .rst_n (rst_n),
        .in    ({ack, ref_toggle}),
        .out   ({ack_sync, toggle_sync})
    );

    assign moving = toggle_sync != toggle_seen;

    always_ff @(posedge clk_fb4 or negedge rst_n) begin
        if (!rst_n) begin
            toggle_seen <= 1'b0;
            idle        <= '0;
            ref_lost    <= 1'b0;
        end else begin
            toggle_seen <= toggle_sync;

            if (moving)
                idle <= '0;
            else if (idle != LIMIT[4:0])
                idle <= idle + 1'b1;

            // Held until clk_ref4 has seen the loss, so it cannot end unseen
            if (!moving && idle == LIMIT[4:0] - 1'b1)
                ref_lost <= 1'b1;
            else if (moving && ack_sync)
                ref_lost <= 1'b0;
        end
    end

endmodule
