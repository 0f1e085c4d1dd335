// pll_ctrl from power-up with nothing initialised: every output bit must be known once reset has acted
`timescale 1ps/1ps
module reset_tb;

  logic refb = 1'b0;
  logic ckr = 1'b0;
  logic pclk = 1'b0;
  logic rst_n = 1'b1;
  logic [3:0] address = 4'd0;
  logic write = 1'b0;
  logic [7:0] write_data = 8'd0;
  logic [4:0] cnt = 5'b11110;
  logic [15:0] q = 16'h5555;

  logic [7:0] read_data;
  logic en;
  logic sync;
  logic [2:0] s;
  logic [1:0] leg;
  logic [4:0] cap;
  logic [63:0] fine;
  logic [6:0] fine_code;
  logic signed [4:0] error;
  logic locked;
  logic geared;
  logic [3:0] state;

  pll_ctrl dut (
    .refb, .ckr, .rst_n, .pclk, .address, .write, .write_data, .read_data, .cnt, .q,
    .en, .sync, .s, .leg, .cap, .fine, .fine_code, .error, .locked, .geared, .state
  );

  // REFB at 250 MHz and the bus at 200 MHz; CKR only where a phase runs the ring
  logic ckr_running = 1'b0;
  always #2000 refb = ~refb;
  always #2500 pclk = ~pclk;
  always #1800 if (ckr_running) ckr = ~ckr;

  // Every unknown bit is printed at each sample, and the caller counts each bit once.
  int samples = 0;

  task automatic mark(input string name, input int width, input logic [63:0] value, input string when);
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i])) $display("unknown %s[%0d] %s", name, i, when);
  endtask

  task automatic sample(input string when);
    mark("en", 1, 64'(en), when);
    mark("sync", 1, 64'(sync), when);
    mark("s", 3, 64'(s), when);
    mark("leg", 2, 64'(leg), when);
    mark("cap", 5, 64'(cap), when);
    mark("fine", 64, fine, when);
    mark("fine_code", 7, 64'(fine_code), when);
    mark("error", 5, 64'(error), when);
    mark("locked", 1, 64'(locked), when);
    mark("geared", 1, 64'(geared), when);
    mark("state", 4, 64'(state), when);
    for (int a = 0; a < 16; a++) begin
      address = 4'(a);
      #1;
      mark($sformatf("read_data@%0d", a), 8, 64'(read_data), when);
    end
    address = 4'd0;
    samples++;
  endtask

  initial begin
    // reset while the clocks run, CKR still as with the ring stopped
    #3000 rst_n = 1'b0;
    repeat (4) @(posedge refb);
    sample("in reset");
    @(negedge pclk) rst_n = 1'b1;
    repeat (4) @(posedge refb);
    sample("4 cycles after release");
    repeat (44) @(posedge refb);
    sample("48 cycles after release");

    // the same with CKR running through reset and release
    ckr_running = 1'b1;
    @(negedge pclk) rst_n = 1'b0;
    repeat (4) @(posedge refb);
    sample("in reset, CKR running");
    @(negedge pclk) rst_n = 1'b1;
    repeat (48) @(posedge refb);
    sample("48 cycles after release, CKR running");

    $display("samples %0d", samples);
    $finish;
  end

endmodule
