// Proportional-integral filter of the TDC error at the reference rate.
// It is written in velocity form on a fine code that keeps 16 fraction bits,
// so a clamp at either end of the bank is also the integrator's anti-windup,
// and a gain change (the gear, or a new trim) moves the code without a jump.
// The step is scaled by GAIN, which is 1/g in TDC LSB per fine LSB per cycle.
// A move adds a signed number of codes to the level in the same cycle, which is
// how a cap step in LOCKED hands the carry to the fine code.
module loop_filter
  import pll_pkg::*;
#(
  parameter int GEAR_CYCLES = 32,
  parameter int LONG_GEAR_CYCLES = 64,
  parameter int GEAR_IN_RANGE = 12,
  parameter int GEAR_KP_SHIFT = 1,
  parameter int GEAR_KI_SHIFT = 2
) (
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic                         load,
  input  logic [CODE_BITS-1:0]         preset_fine,
  input  logic                         run,
  input  logic                         gear_enable,
  input  logic                         long_gear,
  input  logic [GAIN_BITS-1:0]         gain,
  input  logic [KP_BITS-1:0]           kp,
  input  logic [KI_BITS-1:0]           ki,
  input  logic signed [ERROR_BITS-1:0] error,
  input  logic                         move,
  input  logic signed [CARRY_BITS:0]   move_by,
  output logic [CODE_BITS-1:0]         fine_next,
  output logic [CODE_BITS+3:0]         level_code,
  output logic                         at_low,
  output logic                         at_high,
  output logic                         geared
);

  // Units: kp in 1/128, ki in 1/4096, gain in 1/16, level in 1/65536 LSB,
  // move_by and level_code in 1/16 LSB.
  localparam int FRACTION = 16;
  localparam int LEVEL_BITS = CODE_BITS + FRACTION;
  localparam logic [LEVEL_BITS-1:0] LEVEL_MAX = LEVEL_BITS'(FINE_CELLS) << FRACTION;
  localparam int SUM_BITS = 20;
  localparam int STEP_BITS = SUM_BITS + GAIN_BITS + 1;
  localparam int NEXT_BITS = STEP_BITS + 1;

  logic [LEVEL_BITS-1:0] level;
  logic [LEVEL_BITS-1:0] level_next;
  logic signed [ERROR_BITS-1:0] error_previous;
  logic [$clog2(LONG_GEAR_CYCLES+1)-1:0] gear_count;
  logic [$clog2(GEAR_IN_RANGE+1)-1:0] in_range_count;

  logic signed [ERROR_BITS:0] error_change;
  logic signed [KP_BITS+ERROR_BITS+1:0] proportional;
  logic signed [KI_BITS+ERROR_BITS:0] integral;
  logic signed [SUM_BITS-1:0] sum;
  logic signed [STEP_BITS-1:0] step;
  logic signed [NEXT_BITS-1:0] unclamped;
  logic [LEVEL_BITS-1:0] in_range;
  logic [CODE_BITS-1:0] rounded;
  logic saturated_error;

  // The length is chosen where the gear is used, because the mode word that sets
  // long_gear arrives together with run. The short gear also lasts until
  // GEAR_IN_RANGE comparisons have come inside the TDC's range, so that it still
  // takes the overshoot of a pull-in after ALIGN that stays saturated for most of
  // its 32 cycles; otherwise that overshoot saturates the other way and is slewed
  // back at the normal gains for 100 cycles or more. The error is +-8 exactly
  // when the word saturates.
  localparam logic signed [ERROR_BITS-1:0] SATURATION = ERROR_BITS'(8);
  assign saturated_error = (error == SATURATION) || (error == -SATURATION);
  assign geared = gear_enable
                  && (gear_count < ($bits(gear_count))'(long_gear ? LONG_GEAR_CYCLES : GEAR_CYCLES)
                      || (!long_gear
                          && in_range_count != ($bits(in_range_count))'(GEAR_IN_RANGE)));

  // PI step
  always_comb begin
    error_change = (ERROR_BITS+1)'(error) - (ERROR_BITS+1)'(error_previous);
    proportional = $signed({1'b0, kp}) * error_change;
    integral = $signed({1'b0, ki}) * error;
    if (geared) begin
      proportional = proportional <<< GEAR_KP_SHIFT;
      integral = integral <<< GEAR_KI_SHIFT;
    end
    sum = (SUM_BITS'(proportional) <<< 5) + SUM_BITS'(integral);
    step = SUM_BITS'(sum) * $signed({1'b0, gain});
  end

  // clamp at the bank's ends
  assign in_range = unclamped[LEVEL_BITS-1:0];

  always_comb begin
    unclamped = $signed({{(NEXT_BITS-LEVEL_BITS){1'b0}}, level}) - NEXT_BITS'(step);
    if (move) unclamped = unclamped + (NEXT_BITS'(move_by) <<< (FRACTION - 4));
    if (!run) level_next = level;
    else if (unclamped < 0) level_next = '0;
    else if (unclamped > $signed({{(NEXT_BITS-LEVEL_BITS){1'b0}}, LEVEL_MAX})) level_next = LEVEL_MAX;
    else level_next = in_range;
  end

  assign rounded = CODE_BITS'((level_next + (LEVEL_BITS'(1) << (FRACTION - 1))) >> FRACTION);
  assign fine_next = load ? preset_fine : rounded;
  assign level_code = level[LEVEL_BITS-1:FRACTION-4];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      level <= LEVEL_BITS'(FINE_CELLS / 2) << FRACTION;
      error_previous <= '0;
      gear_count <= ($bits(gear_count))'(LONG_GEAR_CYCLES);
      in_range_count <= ($bits(in_range_count))'(GEAR_IN_RANGE);
      at_low <= 1'b0;
      at_high <= 1'b0;
    end else if (load) begin
      level <= LEVEL_BITS'(preset_fine) << FRACTION;
      error_previous <= '0;
      gear_count <= ($bits(gear_count))'(LONG_GEAR_CYCLES);
      in_range_count <= ($bits(in_range_count))'(GEAR_IN_RANGE);
      at_low <= 1'b0;
      at_high <= 1'b0;
    end else if (!run) begin
      error_previous <= '0;
      gear_count <= '0;
      in_range_count <= '0;
    end else begin
      level <= level_next;
      error_previous <= error;
      if (gear_count != ($bits(gear_count))'(LONG_GEAR_CYCLES)) gear_count <= gear_count + 1'b1;
      if (!saturated_error && in_range_count != ($bits(in_range_count))'(GEAR_IN_RANGE))
        in_range_count <= in_range_count + 1'b1;
      at_low <= (level_next == '0);
      at_high <= (level_next == LEVEL_MAX);
    end

endmodule
