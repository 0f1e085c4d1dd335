// Measures the loop gain g with the loop filter held and returns GAIN = 1/g.
// A relay adds +-DEPTH codes to the fine code and turns when the TDC error
// reaches +-THRESHOLD, so the phase sweeps most of the TDC's range at any g.
// Each unsaturated error is fitted by least squares to an offset, a drift and
// g times the sum of the applied code changes; the fit uses every reading, so
// the TDC's quantisation averages out instead of repeating with the locked phase.
module gain_trim
  import pll_pkg::*;
#(
  parameter int CYCLES = 64,
  parameter int DEPTH = 3,
  parameter int THRESHOLD = 5,
  parameter int MINIMUM = 40
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         enable,
  input  logic signed [ERROR_BITS-1:0] error,
  input  logic                         saturated,
  input  logic [CODE_BITS-1:0]         fine_code,
  output logic signed [3:0]            offset,
  output logic                         holding,
  output logic                         done,
  output logic                         done_toggle,
  output logic                         rejected,
  output logic [GAIN_BITS-1:0]         gain
);

  localparam int PHASE_BITS = $clog2(CYCLES + 3);
  localparam int LAST = CYCLES + 1;
  localparam int INDEX_BITS = 8;
  localparam int POSITION_BITS = 9;
  localparam int SUM_BITS = 52;
  localparam int LEFT_BITS = 36;
  localparam int RIGHT_BITS = 24;
  localparam int STEPS = 15;
  localparam int STEP_BITS = $clog2(STEPS + 1);

  logic enabled;
  logic running;
  logic solving;
  logic [PHASE_BITS-1:0] phase;
  logic injecting;
  logic rising;
  logic [CODE_BITS-1:0] fine_base;
  logic signed [POSITION_BITS-1:0] position;
  logic overflow;

  // sample terms
  logic signed [INDEX_BITS-1:0] index;
  logic signed [POSITION_BITS:0] moved;
  logic signed [POSITION_BITS:0] position_next;
  logic signed [15:0] index_square;
  logic signed [17:0] index_position;
  logic signed [18:0] position_square;
  logic signed [13:0] index_error;
  logic signed [14:0] position_error;
  logic use_sample;
  logic finish;

  // sums over the samples: count, index h, h^2, position x, h x, x^2, error e, h e, x e
  logic [6:0] count;
  logic signed [13:0] sum_h;
  logic [18:0] sum_hh;
  logic signed [15:0] sum_x;
  logic signed [21:0] sum_hx;
  logic [22:0] sum_xx;
  logic signed [10:0] sum_e;
  logic signed [16:0] sum_he;
  logic signed [18:0] sum_xe;

  // normal equations
  logic [STEP_BITS-1:0] step;
  logic signed [LEFT_BITS-1:0] left;
  logic signed [RIGHT_BITS-1:0] right;
  logic signed [SUM_BITS-1:0] product;
  logic signed [LEFT_BITS-1:0] determinant;
  logic signed [LEFT_BITS-1:0] temporary;
  logic signed [LEFT_BITS-1:0] scaled_x;
  logic signed [LEFT_BITS-1:0] weighted_x;
  logic signed [LEFT_BITS-1:0] counted_y;
  logic signed [SUM_BITS-1:0] spread;
  logic signed [SUM_BITS-1:0] response;
  logic solved;
  logic bad;

  logic divide_start;
  logic [SUM_BITS+4:0] numerator;
  logic [SUM_BITS-1:0] magnitude;
  logic divide_done;
  logic [GAIN_BITS-1:0] quotient_result;

  // relay
  assign holding = running;
  assign injecting = running && (phase < PHASE_BITS'(CYCLES));
  assign offset = !injecting ? 4'sd0 : (rising ? 4'(DEPTH) : -4'(DEPTH));

  // At each edge the error is the reading before it, and the position the sum
  // of the code changes that reached the DCO before that reading.
  assign index = INDEX_BITS'(2 * {1'b0, phase}) - INDEX_BITS'(LAST);
  assign moved = (POSITION_BITS+1)'({1'b0, fine_code}) - (POSITION_BITS+1)'({1'b0, fine_base});
  assign position_next = (POSITION_BITS+1)'(position) + moved;
  assign index_square = 16'(index) * 16'(index);
  assign index_position = 18'(index) * 18'(position);
  assign position_square = 19'(position) * 19'(position);
  assign index_error = 14'(index) * 14'(error);
  assign position_error = 15'(position) * 15'(error);
  assign use_sample = running && !saturated;
  assign finish = running && (phase == PHASE_BITS'(LAST));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enabled <= 1'b0;
      running <= 1'b0;
      phase <= '0;
      rising <= 1'b1;
      fine_base <= '0;
      position <= '0;
      overflow <= 1'b0;
      count <= '0;
      sum_h <= '0;
      sum_hh <= '0;
      sum_x <= '0;
      sum_hx <= '0;
      sum_xx <= '0;
      sum_e <= '0;
      sum_he <= '0;
      sum_xe <= '0;
    end else begin
      enabled <= enable;
      if (enable && !enabled) begin
        running <= 1'b1;
        phase <= '0;
        rising <= 1'b1;
        fine_base <= fine_code;
        position <= '0;
        overflow <= 1'b0;
        count <= '0;
        sum_h <= '0;
        sum_hh <= '0;
        sum_x <= '0;
        sum_hx <= '0;
        sum_xx <= '0;
        sum_e <= '0;
        sum_he <= '0;
        sum_xe <= '0;
      end else if (!enable || finish) begin
        running <= 1'b0;
      end else if (running) begin
        phase <= phase + 1'b1;

        // the turn takes effect one code later
        if (rising && error >= ERROR_BITS'(THRESHOLD)) rising <= 1'b0;
        else if (!rising && error <= -ERROR_BITS'(THRESHOLD)) rising <= 1'b1;

        if (position_next[POSITION_BITS] != position_next[POSITION_BITS-1]) overflow <= 1'b1;
        else position <= position_next[POSITION_BITS-1:0];
      end

      if (use_sample && enabled) begin
        count <= count + 1'b1;
        sum_h <= sum_h + 14'(index);
        sum_hh <= sum_hh + 19'($unsigned(index_square));
        sum_x <= sum_x + 16'(position);
        sum_hx <= sum_hx + 22'(index_position);
        sum_xx <= sum_xx + 23'($unsigned(position_square));
        sum_e <= sum_e + 11'(error);
        sum_he <= sum_he + 17'(index_error);
        sum_xe <= sum_xe + 19'(position_error);
      end
    end

  // The fit's slope is response / spread, with the offset and drift projected
  // out through the determinant n Q - K^2 of their own equations:
  //   spread   = D Z - Q X^2 + 2 K X Y - n Y^2
  //   response = D G - Q X E + K (X F + Y E) - n Y F
  // One multiplier takes the products in turn.
  always_comb begin
    left = '0;
    right = '0;
    case (step)
      4'd0: begin left = LEFT_BITS'(count); right = RIGHT_BITS'(sum_hh); end
      4'd1: begin left = LEFT_BITS'(sum_h); right = RIGHT_BITS'(sum_h); end
      4'd2: begin left = LEFT_BITS'(sum_hh); right = RIGHT_BITS'(sum_x); end
      4'd3: begin left = scaled_x; right = RIGHT_BITS'(sum_x); end
      4'd4: begin left = determinant; right = RIGHT_BITS'(sum_xx); end
      4'd5: begin left = LEFT_BITS'(sum_h); right = RIGHT_BITS'(sum_x); end
      4'd6: begin left = weighted_x; right = RIGHT_BITS'(sum_hx); end
      4'd7: begin left = LEFT_BITS'(count); right = RIGHT_BITS'(sum_hx); end
      4'd8: begin left = counted_y; right = RIGHT_BITS'(sum_hx); end
      4'd9: begin left = determinant; right = RIGHT_BITS'(sum_xe); end
      4'd10: begin left = scaled_x; right = RIGHT_BITS'(sum_e); end
      4'd11: begin left = weighted_x; right = RIGHT_BITS'(sum_he); end
      4'd12: begin left = LEFT_BITS'(sum_h); right = RIGHT_BITS'(sum_hx); end
      4'd13: begin left = temporary; right = RIGHT_BITS'(sum_e); end
      default: begin left = counted_y; right = RIGHT_BITS'(sum_he); end
    endcase
    product = left * right;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      solving <= 1'b0;
      solved <= 1'b0;
      step <= '0;
      determinant <= '0;
      temporary <= '0;
      scaled_x <= '0;
      weighted_x <= '0;
      counted_y <= '0;
      spread <= '0;
      response <= '0;
    end else begin
      solved <= 1'b0;
      if (finish && enable) begin
        solving <= 1'b1;
        step <= '0;
        spread <= '0;
        response <= '0;
      end else if (solving && !enable) begin
        solving <= 1'b0;
      end else if (solving) begin
        step <= step + 1'b1;
        case (step)
          4'd0: determinant <= LEFT_BITS'(product);
          4'd1: determinant <= determinant - LEFT_BITS'(product);
          4'd2: scaled_x <= LEFT_BITS'(product);
          4'd3: spread <= spread - product;
          4'd4: spread <= spread + product;
          4'd5: weighted_x <= LEFT_BITS'(product);
          4'd6: spread <= spread + (product <<< 1);
          4'd7: counted_y <= LEFT_BITS'(product);
          4'd8: spread <= spread - product;
          4'd9: response <= response + product;
          4'd10: response <= response - product;
          4'd11: response <= response + product;
          4'd12: temporary <= LEFT_BITS'(product);
          4'd13: response <= response + product;
          default: begin
            response <= response - product;
            solving <= 1'b0;
            solved <= 1'b1;
          end
        endcase
      end
    end

  // GAIN = 16 / g = 16 spread / response, rounded.
  // A higher fine code is faster, so DIV comes earlier and the error rises.
  assign bad = (count < 7'(MINIMUM)) || overflow || (spread <= 0) || (response <= 0);
  assign divide_start = solved && enable && !bad;
  assign magnitude = response;
  assign numerator = ({5'd0, spread} << 4) + (SUM_BITS+5)'(magnitude >> 1);

  quotient #(
    .NUMERATOR_BITS  (SUM_BITS + 5),
    .DENOMINATOR_BITS(SUM_BITS),
    .QUOTIENT_BITS   (GAIN_BITS)
  ) divide (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (divide_start),
    .numerator  (numerator),
    .denominator(magnitude),
    .done       (divide_done),
    .result     (quotient_result)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      done <= 1'b0;
      done_toggle <= 1'b0;
      rejected <= 1'b0;
      gain <= '0;
    end else begin
      done <= 1'b0;
      if (solved && enable && bad) begin
        rejected <= 1'b1;
        done <= 1'b1;
        done_toggle <= ~done_toggle;
      end else if (divide_done && enable) begin
        rejected <= 1'b0;
        gain <= (quotient_result == 0) ? 8'd1 : quotient_result;
        done <= 1'b1;
        done_toggle <= ~done_toggle;
      end
    end

endmodule
