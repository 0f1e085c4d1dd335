// Counts PCLK periods over 32-cycle windows of CKR and steps the band search.
// swallow's cnt reads as a count of PCLK periods modulo 28, and a window sums its
// change from cycle to cycle, so a DCO at the target gives 224. A command counts
// one band, the four legs at mid band, or runs a binary search of the cap code,
// whose windows follow each other here without waiting for REFB. Every window's
// band and count go back to REFB with the command's tag. A count with half set
// runs 16 cycles and reports twice its sum, so it reads against the same target.
// A count with wide set counts the code and then the next one up.
module band_count
  import pll_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic [4:0]             cnt,

  // command
  input  logic                   start,
  input  op_t                    op,
  input  logic                   wide,
  input  logic                   half,
  input  logic [1:0]             leg,
  input  logic [4:0]             code,
  input  logic [1:0]             tag,

  // band for the code register
  output logic                   band_load,
  output logic [BAND_BITS-1:0]   band_next,

  // results
  output logic [BAND_BITS-1:0]   result_band,
  output logic [COUNT_BITS-1:0]  result_count,
  output logic [1:0]             result_tag,
  output logic                   result_toggle,
  output logic                   done_toggle
);

  localparam int POSITION_BITS = $clog2(COUNT_WINDOW + 1);
  localparam int SUM_BITS = COUNT_BITS + 1;

  logic busy;
  logic [4:0] sample;
  logic [4:0] previous;
  logic [4:0] delta;
  logic [POSITION_BITS-1:0] position;
  logic [SUM_BITS-1:0] sum;
  logic [SUM_BITS-1:0] total;
  logic [COUNT_BITS-1:0] count;

  op_t running;
  logic [1:0] running_tag;
  logic [1:0] band_leg;
  logic [4:0] band_cap;
  logic [4:0] base;
  logic [4:0] found;
  logic [4:0] mask;
  logic [4:0] full;
  logic extra;
  logic halved;
  logic paired;
  logic last_window;

  logic window_end;
  logic pass;
  logic [4:0] found_next;
  logic [4:0] mask_next;
  logic [5:0] above;

  // phase count, 7 * cnt[4:3] + cnt[2:0]
  function automatic logic [4:0] phase(input logic [4:0] value);
    return {3'd0, value[4:3]} * 5'd7 + {2'd0, value[2:0]};
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sample <= '0;
      previous <= '0;
    end else begin
      sample <= cnt;
      previous <= sample;
    end

  always_comb begin
    logic [5:0] difference;
    difference = {1'b0, phase(sample)} - {1'b0, phase(previous)};
    delta = difference[5] ? 5'(difference + 6'd28) : difference[4:0];
  end

  // window sum
  assign total = sum + {{(SUM_BITS-5){1'b0}}, delta};
  assign count = total[SUM_BITS-1] ? {COUNT_BITS{1'b1}} : total[COUNT_BITS-1:0];
  assign window_end = busy && (position == POSITION_BITS'(halved ? COUNT_WINDOW / 2 : COUNT_WINDOW));
  assign pass = (count < TARGET);

  // A higher cap code is faster, so the search keeps a bit while the count is
  // still below the target. When it ends at its base or its top, one more window
  // counts the missing neighbour for the nearest-of-two compare.
  assign full = wide ? 5'd31 : 5'd7;
  assign found_next = (pass && !extra) ? (found | mask) : found;
  assign mask_next = mask >> 1;
  assign above = 6'(base) + 6'(full) + 6'd1;

  always_comb begin
    band_load = 1'b0;
    band_next = {band_leg, band_cap};
    last_window = 1'b1;

    if (start) begin
      band_load = (op != OP_NONE);
      case (op)
        OP_LEGS: band_next = {2'd0, 5'd16};
        OP_SEARCH: band_next = {leg, wide ? 5'd16 : 5'(code + 5'd4)};
        default: band_next = {leg, code};
      endcase
    end else if (window_end) begin
      case (running)
        OP_LEGS:
          if (band_leg != 2'd3) begin
            last_window = 1'b0;
            band_next = {band_leg + 2'd1, 5'd16};
          end
        OP_SEARCH:
          if (extra) begin
            last_window = 1'b1;
          end else if (mask_next != 0) begin
            last_window = 1'b0;
            band_next = {band_leg, 5'(base + (found_next | mask_next))};
          end else if (found_next == 0) begin
            last_window = 1'b0;
            band_next = {band_leg, base};
          end else if (found_next == full && !above[5]) begin
            last_window = 1'b0;
            band_next = {band_leg, above[4:0]};
          end
        OP_COUNT:
          if (paired) begin
            last_window = 1'b0;
            band_next = {band_leg, band_cap + 5'd1};
          end
        default: ;
      endcase
      band_load = !last_window;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0;
      running <= OP_NONE;
      running_tag <= '0;
      band_leg <= '0;
      band_cap <= '0;
      base <= '0;
      found <= '0;
      mask <= '0;
      extra <= 1'b0;
      halved <= 1'b0;
      paired <= 1'b0;
      position <= '0;
      sum <= '0;
      result_band <= '0;
      result_count <= '0;
      result_tag <= '0;
      result_toggle <= 1'b0;
      done_toggle <= 1'b0;
    end else begin
      if (band_load) {band_leg, band_cap} <= band_next;

      if (start) begin
        busy <= (op != OP_NONE);
        running <= op;
        running_tag <= tag;
        base <= wide ? 5'd0 : code;
        found <= '0;
        mask <= wide ? 5'd16 : 5'd4;
        extra <= 1'b0;
        halved <= half && (op == OP_COUNT);
        paired <= wide && (op == OP_COUNT);
        position <= '0;
        sum <= '0;
      end else if (window_end) begin
        result_band <= {band_leg, band_cap};
        result_count <= halved ? {count[COUNT_BITS-2:0], 1'b0} : count;
        result_tag <= running_tag;
        result_toggle <= ~result_toggle;
        found <= found_next;
        mask <= mask_next;
        extra <= (running == OP_SEARCH) && (mask_next == 0);
        paired <= 1'b0;
        position <= '0;
        sum <= '0;
        if (last_window) begin
          busy <= 1'b0;
          done_toggle <= ~done_toggle;
        end
      end else if (busy) begin
        position <= position + 1'b1;
        if (position != 0) sum <= total;
      end
    end

endmodule
