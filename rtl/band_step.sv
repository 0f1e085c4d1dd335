// Cap steps in LOCKED that keep the fine code away from the ends of its bank.
// When the fine code stays within MARGIN codes of an end for DWELL cycles, the
// cap code steps by one and the filter's level moves by the carry the other
// way, so the DCO hardly moves. After SETTLE cycles the level's total change
// since the step is the carry that this band really has, and it replaces the
// one in use when it is plausible.
module band_step
  import pll_pkg::*;
#(
  parameter int MARGIN = 8,
  parameter int DWELL = 16,
  parameter int SETTLE = 32,
  parameter int CARRY_MIN = 64,
  parameter int CARRY_MAX = 480
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       enable,
  input  logic [CODE_BITS-1:0]       fine_code,
  input  logic [4:0]                 cap,
  input  logic [CODE_BITS+3:0]       level_code,
  output logic                       step_up,
  output logic                       step_down,
  output logic                       move,
  output logic signed [CARRY_BITS:0] move_by,
  output logic [CARRY_BITS-1:0]      carry
);

  logic near_high;
  logic near_low;
  logic [$clog2(DWELL)-1:0] dwell;
  logic [$clog2(SETTLE+1)-1:0] settle;
  logic [CODE_BITS+3:0] level_before;
  logic fire;
  logic [CODE_BITS+3:0] change;

  assign near_high = fine_code >= CODE_BITS'(FINE_CELLS - MARGIN);
  assign near_low = fine_code <= CODE_BITS'(MARGIN);

  assign fire = enable && settle == 0 && dwell == ($bits(dwell))'(DWELL - 1)
                && ((near_high && cap != 5'd31) || (near_low && cap != 5'd0));
  assign step_up = fire && near_high;
  assign step_down = fire && near_low;
  assign move = fire;
  assign move_by = near_high ? -$signed({1'b0, carry}) : $signed({1'b0, carry});

  assign change = (level_code > level_before) ? level_code - level_before
                                              : level_before - level_code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dwell <= '0;
      settle <= '0;
      level_before <= '0;
      carry <= CARRY_DEFAULT;
    end else begin
      if (!enable || fire || !(near_high || near_low)) dwell <= '0;
      else if (dwell != ($bits(dwell))'(DWELL - 1)) dwell <= dwell + 1'b1;

      if (!enable) begin
        settle <= '0;
      end else if (fire) begin
        settle <= ($bits(settle))'(SETTLE);
        level_before <= level_code;
      end else if (settle != 0) begin
        settle <= settle - 1'b1;
        if (settle == 1 && change >= (CODE_BITS+4)'(CARRY_MIN)
            && change <= (CODE_BITS+4)'(CARRY_MAX))
          carry <= CARRY_BITS'(change);
      end
    end

endmodule
