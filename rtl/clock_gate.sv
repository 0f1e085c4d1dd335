// Clock gate around the kit's integrated cell
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  // SE is tied low, so every gate is timed on its functional enable.
  ICGx1_ASAP7_75t_SL gate (
    .CLK (clk),
    .ENA (enable),
    .SE  (1'b0),
    .GCLK(gated_clk)
  );

endmodule
