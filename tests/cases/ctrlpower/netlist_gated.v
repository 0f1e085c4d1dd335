module pll_ctrl (refb,
    enable,
    data,
    gated_out);
 input refb;
 input enable;
 input data;
 output gated_out;

 wire lol_qn;
 wire lol_d;
 wire gated_clk;
 wire gated_clk_b;
 wire gated_clk_leaf;
 wire tie_low;

 INVx1_ASAP7_75t_SL _100_ (.A(data),
    .Y(lol_d));
 DFFHQNx1_ASAP7_75t_SL \sequencer.lol$_DFF_PN0_  (.CLK(refb),
    .D(lol_d),
    .QN(lol_qn));
 TIELOx1_ASAP7_75t_SL _101_ (.L(tie_low));
 ICGx1_ASAP7_75t_SL \trim.trim_gate.gate  (.CLK(refb),
    .ENA(enable),
    .GCLK(gated_clk),
    .SE(tie_low));
 INVx1_ASAP7_75t_SL clkbuf_0 (.A(gated_clk),
    .Y(gated_clk_b));
 INVx1_ASAP7_75t_SL clkbuf_1 (.A(gated_clk_b),
    .Y(gated_clk_leaf));
 DFFHQNx1_ASAP7_75t_SL \trim.copy$_DFF_P_  (.CLK(gated_clk_leaf),
    .D(lol_qn),
    .QN(gated_out));
endmodule
