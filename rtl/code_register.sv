// DCO code register on CKR: band from preset or search, fine from the filter
module code_register
  import pll_pkg::*;
#(
  parameter logic [1:0] PARK_LEG = 2'd1,
  parameter logic [4:0] PARK_CAP = 5'd16
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  load_band,
  input  logic [BAND_BITS-1:0]  band,
  input  logic [CODE_BITS-1:0]  fine_next,
  output logic [1:0]            leg,
  output logic [4:0]            cap,
  output logic [FINE_CELLS-1:0] fine,
  output logic [CODE_BITS-1:0]  fine_code
);

  logic [FINE_CELLS-1:0] thermometer;

  always_comb
    for (int i = 0; i < FINE_CELLS; i++) thermometer[i] = (CODE_BITS'(i) < fine_next);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      leg <= PARK_LEG;
      cap <= PARK_CAP;
      fine <= {{(FINE_CELLS/2){1'b0}}, {(FINE_CELLS/2){1'b1}}};
      fine_code <= CODE_BITS'(FINE_CELLS / 2);
    end else begin
      if (load_band) {leg, cap} <= band;
      fine <= thermometer;
      fine_code <= fine_next;
    end

endmodule
