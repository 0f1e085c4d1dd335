// Drives tdc_decode and loop_filter from a stimulus and prints every cycle for test_loop.py
`timescale 1ns/1ps
module datapath_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic load = 1'b0;
  logic run = 1'b0;
  logic gear = 1'b0;
  logic [15:0] q = 16'h5555;
  logic [6:0] kp, preset_fine;
  logic [5:0] ki;
  logic [7:0] gain;
  logic signed [4:0] error;
  logic saturated;
  logic [6:0] fine_next;
  logic [10:0] level_code;
  logic at_low, at_high;
  integer stimulus, count, cycle;

  tdc_decode decode (.clk, .rst_n, .q, .error, .saturated);

  loop_filter filter (
    .clk, .rst_n, .load, .preset_fine, .run, .gear_enable(gear), .long_gear(1'b0), .gain, .kp, .ki, .error,
    .move(1'b0), .move_by(10'sd0), .fine_next, .level_code, .at_low, .at_high
  );

  always #2 clk = ~clk;

  // Lines: kp ki gain preset_fine gear, then one q word (hex) a line.
  initial begin
    stimulus = $fopen("datapath.in", "r");
    if (stimulus == 0) $fatal(1, "no datapath.in");
    count = $fscanf(stimulus, "%d %d %d %d %d\n", kp, ki, gain, preset_fine, gear);
    if (count != 5) $fatal(1, "bad header in datapath.in");

    // the filter runs from the edge after the first word is sampled
    #1 rst_n = 1'b1;
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
    if ($fscanf(stimulus, "%h\n", q) != 1) $fatal(1, "no words in datapath.in");
    @(negedge clk) run = 1'b1;

    // each line: error of the latest word, level after the words before it
    cycle = 0;
    while ($fscanf(stimulus, "%h\n", q) == 1) begin
      @(negedge clk);
      $display("cycle %0d error %0d saturated %0d level %0d fine %0d low %0d high %0d",
               cycle, error, saturated, filter.level, fine_next, at_low, at_high);
      cycle = cycle + 1;
    end
    $finish;
  end

endmodule
