// Lock after a window of in_window errors, settled part way there, and loss of lock once armed
module lock_detect
  import pll_pkg::*;
#(
  parameter int WINDOW = 64,
  parameter int TOLERANCE = 1,
  parameter int LOSS = 16,
  parameter int SETTLED = 8
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         enable,
  input  logic                         armed,
  input  logic signed [ERROR_BITS-1:0] error,
  input  logic                         saturated,
  input  logic                         fine_at_end,
  output logic                         locked,
  output logic                         settled,
  output logic                         lost
);

  logic [$clog2(WINDOW)-1:0] good_count;
  logic [$clog2(LOSS)-1:0] bad_count;
  logic in_window;
  logic bad;

  localparam logic signed [ERROR_BITS-1:0] LIMIT = ERROR_BITS'(TOLERANCE);

  assign settled = locked || (good_count >= ($bits(good_count))'(SETTLED));
  assign in_window = !saturated && (error >= -LIMIT) && (error <= LIMIT);
  assign bad = saturated || fine_at_end;

  // lock window
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      good_count <= '0;
      locked <= 1'b0;
    end else if (!enable || lost) begin
      good_count <= '0;
      locked <= 1'b0;
    end else if (!in_window) begin
      good_count <= '0;
    end else if (!locked) begin
      if (good_count == ($bits(good_count))'(WINDOW - 1)) locked <= 1'b1;
      else good_count <= good_count + 1'b1;
    end

  // Loss of lock counts only once armed, because every acquisition saturates
  // for longer than LOSS cycles.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bad_count <= '0;
      lost <= 1'b0;
    end else if (!enable) begin
      bad_count <= '0;
      lost <= 1'b0;
    end else if (!armed || !bad) begin
      bad_count <= '0;
    end else if (bad_count == ($bits(bad_count))'(LOSS - 1)) begin
      lost <= 1'b1;
    end else begin
      bad_count <= bad_count + 1'b1;
    end

endmodule
