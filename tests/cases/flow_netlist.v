module pinsampler_logic (clk_ref4,
    locked,
    pclk);
 input clk_ref4;
 output locked;
 output pclk;

 wire clknet_1_0__leaf_clk_ref4;
 wire net37;

 sg13g2_buf_1 output38 (.A(net37),
    .X(locked));
 sg13g2_buf_4 output39 (.A(clknet_1_0__leaf_clk_ref4),
    .X(pclk));
endmodule
