// Measures the loop gain g in closed loop and returns GAIN = 1/g.
// While enabled it adds a square wave of +-DEPTH codes to the fine code, HALF
// cycles each way, and correlates the change of the TDC error from cycle to
// cycle with the code that was applied, the loop's own moves included. Samples
// next to a saturated error are skipped, and too few valid ones reject the trim.
module gain_trim
  import pll_pkg::*;
#(
  parameter int CYCLES = 64,
  parameter int HALF = 8,
  parameter int DEPTH = 3,
  parameter int MINIMUM = 40
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         enable,
  input  logic signed [ERROR_BITS-1:0] error,
  input  logic                         saturated,
  input  logic [CODE_BITS-1:0]         fine_code,
  output logic signed [3:0]            offset,
  output logic                         done,
  output logic                         done_toggle,
  output logic                         rejected,
  output logic [GAIN_BITS-1:0]         gain
);

  localparam int PHASE_BITS = $clog2(CYCLES + 4);
  localparam int RESPONSE_BITS = 12;
  localparam int STIMULUS_BITS = 18;
  localparam int VALID_BITS = $clog2(CYCLES + 1);

  logic enabled;
  logic running;
  logic [PHASE_BITS-1:0] phase;
  logic injecting;
  logic positive;

  logic [1:0] weight_now;
  logic [1:0] weight_previous;
  logic [1:0] weight_before;
  logic [CODE_BITS-1:0] fine_previous;
  logic [CODE_BITS-1:0] fine_before;
  logic [CODE_BITS-1:0] fine_base;
  logic signed [ERROR_BITS-1:0] error_previous;
  logic saturated_previous;

  logic signed [RESPONSE_BITS-1:0] response;
  logic signed [STIMULUS_BITS-1:0] stimulus;
  logic [VALID_BITS-1:0] valid;

  logic signed [ERROR_BITS:0] error_change;
  logic signed [STIMULUS_BITS-1:0] applied;
  logic use_sample;
  logic finish;
  logic bad;

  logic divide_start;
  logic [STIMULUS_BITS:0] numerator;
  logic [RESPONSE_BITS-1:0] magnitude;
  logic divide_done;
  logic [GAIN_BITS-1:0] quotient_result;

  // injection
  assign injecting = running && (phase < PHASE_BITS'(CYCLES));
  assign positive = ((phase / PHASE_BITS'(HALF)) % 2) == 0;
  assign offset = !injecting ? 4'sd0 : (positive ? 4'(DEPTH) : -4'(DEPTH));

  // A code reaches the DCO a CKR delay after REFB, which varies with the PCLK
  // phase, so the cycle in which the square wave turns mixes two codes and is
  // skipped. Elsewhere a code counts 7/8 in its own cycle and 1/8 in the next,
  // which only the loop's own small moves see.
  assign error_change = (ERROR_BITS+1)'(error) - (ERROR_BITS+1)'(error_previous);
  assign applied = STIMULUS_BITS'(7 * {1'b0, fine_previous} + {1'b0, fine_before})
                   - STIMULUS_BITS'(8 * {1'b0, fine_base});
  assign use_sample = running && weight_previous[1] && (weight_previous == weight_before)
                      && !saturated && !saturated_previous;
  assign finish = running && (phase == PHASE_BITS'(CYCLES + 2));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enabled <= 1'b0;
      running <= 1'b0;
      phase <= '0;
      weight_now <= '0;
      weight_previous <= '0;
      weight_before <= '0;
      fine_previous <= '0;
      fine_before <= '0;
      fine_base <= '0;
      error_previous <= '0;
      saturated_previous <= 1'b1;
      response <= '0;
      stimulus <= '0;
      valid <= '0;
    end else begin
      enabled <= enable;
      fine_previous <= fine_code;
      fine_before <= fine_previous;
      error_previous <= error;
      saturated_previous <= saturated;

      // weight of the code that the code register takes at this edge
      weight_now <= {injecting, positive};
      weight_previous <= weight_now;
      weight_before <= weight_previous;

      if (enable && !enabled) begin
        running <= 1'b1;
        phase <= '0;
        fine_base <= fine_code;
        response <= '0;
        stimulus <= '0;
        valid <= '0;
      end else if (!enable || finish) begin
        running <= 1'b0;
      end else if (running) begin
        phase <= phase + 1'b1;
        if (use_sample) begin
          valid <= valid + 1'b1;
          if (weight_previous[0]) begin
            response <= response + RESPONSE_BITS'(error_change);
            stimulus <= stimulus + applied;
          end else begin
            response <= response - RESPONSE_BITS'(error_change);
            stimulus <= stimulus - applied;
          end
        end
      end
    end

  // GAIN = 16 / g = 2 * stimulus / response, with stimulus in eighths of a code.
  // A higher fine code is faster, so DIV comes earlier and the error rises.
  assign bad = (valid < VALID_BITS'(MINIMUM)) || (stimulus <= 0) || (response <= 0);
  assign divide_start = finish && enable && !bad;
  assign magnitude = response;
  assign numerator = ({1'b0, stimulus} << 1) + (STIMULUS_BITS+1)'(magnitude >> 1);

  quotient #(
    .NUMERATOR_BITS  (STIMULUS_BITS + 1),
    .DENOMINATOR_BITS(RESPONSE_BITS),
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
      if (finish && enable && bad) begin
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
