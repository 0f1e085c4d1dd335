// Simulation model of the kit's clock gate, left out in synthesis, which takes the Liberty cell
`ifndef SYNTHESIS

// The enable is latched while the clock is low, as in the cell.
module ICGx1_ASAP7_75t_SL (
  input  logic CLK,
  input  logic ENA,
  input  logic SE,
  output logic GCLK
);

  logic open;

  always_latch
    if (!CLK) open = ENA || SE;

  assign GCLK = CLK && open;

endmodule

`endif
