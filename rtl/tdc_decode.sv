// Samples the TDC word on CKR and turns it into a signed phase error
module tdc_decode
  import pll_pkg::*;
(
  input  logic                         clk,
  input  logic                         rst_n,
  input  logic [15:0]                  q,
  output logic signed [ERROR_BITS-1:0] error,
  output logic                         saturated
);

  logic [15:0] sample;
  logic [15:0] thermometer;
  logic [4:0] code;

  // The TDC flops are clocked by REFB and CKR follows REFB by at least one
  // rtflop delay, so nothing but this register sits on that path.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sample <= 16'h5555;
    else sample <= q;

  // Taps alternate in polarity. Counting ones rather than finding the first
  // edge keeps a bubble to one LSB.
  assign thermometer = sample ^ 16'h5555;

  always_comb begin
    code = '0;
    for (int i = 0; i < 16; i++) code = code + {4'd0, thermometer[i]};
  end

  assign error = $signed(code - 5'd8);
  assign saturated = (code == 5'd0) || (code == 5'd16);

endmodule
