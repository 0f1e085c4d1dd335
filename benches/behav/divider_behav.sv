// Pulse-swallow divider stand-in for the settling run.
// It counts DCO rising edges from the release of sync. The first DIV rising
// edge comes on edge number `first`, as fitted to the divider bench, and every
// N edges after that, with DIV high for N/2 cycles. PCLK marks the prescaler's
// cycles (S of three DCO cycles, then 7 - S of two), high for one DCO cycle
// each, so DIV changes on a PCLK rising edge as in the product.
module divider_behav (
  input  logic [10:0] in,
  output logic [1:0]  out
);

  logic dco;
  logic sync;
  logic [2:0] s;
  logic [5:0] first;
  logic [4:0] modulus;
  logic [4:0] position;
  logic [4:0] start_position;
  logic [5:0] left;
  logic started;
  logic boundary;

  assign {dco, sync, s, first} = in;
  assign modulus = 5'd14 + {2'd0, s};

  // position after release, so that edge number `first` lands on zero
  assign start_position = 5'((7'd5 * 7'(modulus) - 7'(first)) % 7'(modulus));

  always_ff @(posedge dco or posedge sync)
    if (sync) begin
      position <= start_position;
      left <= first;
      started <= 1'b0;
    end else begin
      position <= (position == modulus - 5'd1) ? 5'd0 : position + 5'd1;
      if (left != 0) left <= left - 6'd1;
      if (left == 6'd1) started <= 1'b1;
    end

  always_comb begin
    if (position < 5'(2 * s + s)) boundary = (position % 5'd3 == 5'd0);
    else boundary = ((position - 5'(2 * s + s)) % 5'd2 == 5'd0);
  end

  assign out = {!sync && boundary, started && (position < (modulus >> 1))};

endmodule
