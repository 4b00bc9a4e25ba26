module route_load (CLK,
    RESET_N,
    d_0,
    d_1,
    q_0);
 input CLK;
 input RESET_N;
 input d_0;
 input d_1;
 output q_0;

 wire clknet_0_CLK;
 wire clk_n;
 wire lat_0_q;
 wire lat_1_q;
 wire ccd_or16_1_0_y;
 wire net5;
 wire sfld_or8_1_0_y;

 sg13g2_buf_8 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sg13g2_inv_1 clk_inv (.A(clknet_0_CLK),
    .Y(clk_n));
 sg13g2_dllrq_1 lat_0 (.D(d_0),
    .GATE_N(clknet_0_CLK),
    .RESET_B(RESET_N),
    .Q(lat_0_q));
 sg13g2_dllrq_1 lat_1 (.D(d_1),
    .GATE_N(clknet_0_CLK),
    .RESET_B(RESET_N),
    .Q(lat_1_q));
 ifdyn_ccd_or16_1 ccd_or16_1_0 (.CLK(clknet_0_CLK),
    .A0_N(lat_0_q),
    .A1_N(lat_1_q),
    .Y(ccd_or16_1_0_y));
 sg13g2_buf_2 place5 (.A(ccd_or16_1_0_y),
    .X(net5));
 ifdyn_dfd_or8_1 sfld_or8_1_0 (.CLK(clknet_0_CLK),
    .A0(net5),
    .Y(sfld_or8_1_0_y));
 sg13g2_dfrbpq_1 cap_0 (.D(sfld_or8_1_0_y),
    .CLK(clk_n),
    .RESET_B(RESET_N),
    .Q(q_0));
endmodule
