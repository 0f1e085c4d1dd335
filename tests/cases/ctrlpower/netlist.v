module pll_ctrl (ckr,
    lol_out,
    refb,
    stage_out,
    q);
 input ckr;
 output lol_out;
 input refb;
 output stage_out;
 input [15:0] q;

 wire _000_;
 wire net1;
 wire clk1;
 wire clk2;
 wire clk3;
 wire clk4;

 DFFHQNx1_ASAP7_75t_SL \sequencer.lol$_DFF_PN0_  (.CLK(refb),
    .D(_000_),
    .QN(net1));
 INVx1_ASAP7_75t_SL _100_ (.A(net1),
    .Y(lol_out));
 INVx1_ASAP7_75t_SL _101_ (.A(ckr),
    .Y(_000_));
 INVx1_ASAP7_75t_SL clkbuf_0 (.A(refb),
    .Y(clk1));
 INVx1_ASAP7_75t_SL clkbuf_1 (.A(clk1),
    .Y(clk2));
 INVx1_ASAP7_75t_SL clkbuf_2 (.A(clk2),
    .Y(clk3));
 INVx1_ASAP7_75t_SL clkbuf_3 (.A(clk3),
    .Y(clk4));
 DFFHQNx1_ASAP7_75t_SL \stage$_DFF_P_  (.CLK(clk4),
    .D(net1),
    .QN(stage_out));
endmodule
