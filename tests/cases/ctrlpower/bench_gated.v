// A flop behind a clock gate and two inverters copies lol's flop: two edges to settle, one
// with the gate open, two with it closed
module bench;
  reg refb = 0;
  reg enable = 1;
  reg data = 1;
  wire gated_out, lol;

  pll_ctrl dut (.refb(refb), .enable(enable), .data(data), .gated_out(gated_out), .lol(lol));

  task edge_of_refb;
    #10 refb = 1;
    #10 refb = 0;
  endtask

  initial begin
    edge_of_refb();
    edge_of_refb();
    data = 0;
    edge_of_refb();
    $display("open lol %b gated_out %b", lol, gated_out);
    enable = 0;
    data = 1;
    edge_of_refb();
    edge_of_refb();
    $display("closed lol %b gated_out %b", lol, gated_out);
    $finish;
  end
endmodule
