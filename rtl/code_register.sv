// DCO code register on CKR: band from a load, a count window or a cap step; fine from the filter
module code_register
  import pll_pkg::*;
(
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  load_band,
  input  logic [BAND_BITS-1:0]  band,
  input  logic                  count_band,
  input  logic [BAND_BITS-1:0]  band_counted,
  input  logic                  step_up,
  input  logic                  step_down,
  input  logic [CODE_BITS-1:0]  fine_next,
  input  logic signed [3:0]     offset,
  output logic [1:0]            leg,
  output logic [4:0]            cap,
  output logic [FINE_CELLS-1:0] fine,
  output logic [CODE_BITS-1:0]  fine_code
);

  logic [FINE_CELLS-1:0] thermometer;
  logic signed [CODE_BITS+1:0] offset_code;
  logic [CODE_BITS-1:0] applied;

  // trim offset, clamped to the bank
  always_comb begin
    offset_code = $signed({2'b00, fine_next}) + (CODE_BITS+2)'(offset);
    if (offset_code < 0) applied = '0;
    else if (offset_code > $signed((CODE_BITS+2)'(FINE_CELLS))) applied = CODE_BITS'(FINE_CELLS);
    else applied = offset_code[CODE_BITS-1:0];
  end

  always_comb
    for (int i = 0; i < FINE_CELLS; i++) thermometer[i] = (CODE_BITS'(i) < applied);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      leg <= PARK_LEG;
      cap <= MID_CAP;
      fine <= {{(FINE_CELLS/2){1'b0}}, {(FINE_CELLS/2){1'b1}}};
      fine_code <= CODE_BITS'(FINE_CELLS / 2);
    end else begin
      if (count_band) {leg, cap} <= band_counted;
      else if (load_band) {leg, cap} <= band;
      else if (step_up && cap != 5'd31) cap <= cap + 1'b1;
      else if (step_down && cap != 5'd0) cap <= cap - 1'b1;
      fine <= thermometer;
      fine_code <= applied;
    end

endmodule
