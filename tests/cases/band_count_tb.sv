// band_count against a counter that advances a known number of PCLK periods a cycle
`timescale 1ns/1ps
module band_count_tb;
  import pll_pkg::*;

  logic clk = 1'b0;
  logic rst_n;
  logic [4:0] cnt = '0;
  logic start = 1'b0;
  op_t op = OP_NONE;
  logic wide = 1'b0;
  logic half = 1'b0;
  logic [1:0] leg = '0;
  logic [4:0] code = '0;
  logic [1:0] tag = '0;
  logic band_load;
  logic [6:0] band_next;
  logic [6:0] result_band;
  logic [8:0] result_count;
  logic [1:0] result_tag;
  logic result_toggle;
  logic done_toggle;

  band_count dut (
    .clk, .rst_n, .cnt, .start, .op, .wide, .half, .leg, .code, .tag, .band_load, .band_next,
    .result_band, .result_count, .result_tag, .result_toggle, .done_toggle
  );

  always #2 clk = ~clk;

  // window count of each band: offset + slope * cap + leg_step * leg, in PCLK periods
  real offset = 224.0;
  real slope = 0.0;
  real leg_step = 0.0;
  logic [6:0] band = '0;
  real phase = 0.0;

  function automatic logic [4:0] encode(input longint periods);
    return {2'((periods / 7) % 4), 3'(periods % 7)};
  endfunction

  // the code register's band, and the count it gives up to the next edge
  always @(posedge clk) if (band_load) band <= band_next;

  always @(negedge clk) begin
    phase = phase + (offset + slope * band[4:0] + leg_step * band[6:5]) / 32.0;
    cnt <= encode(longint'($floor(phase)));
  end

  always @(result_toggle) if (rst_n === 1'b1)
    $display("window band %0d count %0d tag %0d", result_band, result_count, result_tag);

  always @(done_toggle) if (rst_n === 1'b1) $display("done");

  task automatic command(input op_t which, input logic is_wide, input logic [6:0] where,
                         input logic [1:0] label);
    @(negedge clk);
    op = which;
    wide = is_wide;
    {leg, code} = where;
    tag = label;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  string name;

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case");
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("slope=%f", slope));
    void'($value$plusargs("legstep=%f", leg_step));
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    repeat (3) @(posedge clk);

    if (name == "count") command(OP_COUNT, 1'b0, 7'd37, 2'd1);
    else if (name == "legs") command(OP_LEGS, 1'b0, 7'd0, 2'd2);
    else if (name == "wide") command(OP_SEARCH, 1'b1, 7'd64, 2'd3);
    else if (name == "narrow") command(OP_SEARCH, 1'b0, 7'd84, 2'd1);
    else if (name == "abort") begin
      command(OP_SEARCH, 1'b1, 7'd0, 2'd1);
      repeat (40) @(posedge clk);
      command(OP_COUNT, 1'b0, 7'd5, 2'd2);
    end else $fatal(1, "unknown case %s", name);

    @(done_toggle);
    repeat (3) @(posedge clk);
    $finish;
  end

  initial begin
    #100000 $fatal(1, "time limit");
  end

endmodule
