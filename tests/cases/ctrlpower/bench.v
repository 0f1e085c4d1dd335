// Three refb edges on the small netlist, whose second flop takes its clock four inverters late
module bench;
  reg ckr = 0;
  reg refb = 0;
  reg [15:0] q = 0;
  wire lol_out, stage_out, lol;

  pll_ctrl dut (.ckr(ckr), .lol_out(lol_out), .refb(refb), .stage_out(stage_out), .q(q), .lol(lol));

  initial begin
    repeat (2) begin
      #10 refb = 1;
      #10 refb = 0;
    end
    ckr = 1;
    #10 refb = 1;
    #10 refb = 0;
    $display("lol %b lol_out %b stage_out %b", lol, lol_out, stage_out);
    $finish;
  end
endmodule
