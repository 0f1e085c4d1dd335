// watchdog with a CKR that can be held still
`timescale 1ns/1ps
module watchdog_tb;

  logic refb = 1'b0;
  logic ckr = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic running = 1'b0;
  logic fault;

  watchdog dut (
    .refb, .refb_rst_n(rst_n), .ckr, .ckr_rst_n(rst_n), .en, .fault
  );

  // CKR follows REFB by 0.3 ns while the ring runs
  always #2 refb = ~refb;
  always @(refb) if (running) ckr <= #0.3 refb;

  int cycles = 0;
  always @(posedge refb) cycles++;

  task automatic watch(input string label, input int limit);
    int start;
    start = cycles;
    while (!fault && cycles - start < limit) @(posedge refb);
    if (fault) $display("%s fault after %0d", label, cycles - start);
    else $display("%s no fault in %0d", label, limit);
  endtask

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    repeat (4) @(posedge refb);

    // ring that never starts
    @(posedge refb) en <= 1'b1;
    watch("dead", 40);
    @(posedge refb) en <= 1'b0;
    repeat (4) @(posedge refb);
    $display("cleared %0d", fault);

    // ring that starts two cycles after en, then pauses four cycles as in ALIGN
    @(posedge refb) en <= 1'b1;
    repeat (2) @(posedge refb);
    running = 1'b1;
    repeat (20) @(posedge refb);
    running = 1'b0;
    repeat (4) @(posedge refb);
    running = 1'b1;
    watch("running", 100);

    // CKR stops for good
    running = 1'b0;
    watch("stopped", 40);
    $finish;
  end

endmodule
