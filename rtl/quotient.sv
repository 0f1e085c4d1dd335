// Unsigned division one quotient bit a cycle, saturating at the largest quotient
module quotient #(
  parameter int NUMERATOR_BITS = 16,
  parameter int DENOMINATOR_BITS = 8,
  parameter int QUOTIENT_BITS = 8
) (
  input  logic                        clk,
  input  logic                        rst_n,
  input  logic                        start,
  input  logic [NUMERATOR_BITS-1:0]   numerator,
  input  logic [DENOMINATOR_BITS-1:0] denominator,
  output logic                        done,
  output logic [QUOTIENT_BITS-1:0]    result
);

  localparam int WIDE = NUMERATOR_BITS + QUOTIENT_BITS + 1;

  logic [WIDE-1:0] remainder;
  logic [WIDE-1:0] divisor;
  logic [$clog2(QUOTIENT_BITS+1)-1:0] left;
  logic too_large;
  logic busy;

  assign too_large = (denominator == '0)
      || (WIDE'(numerator) >= (WIDE'(denominator) << QUOTIENT_BITS));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      divisor <= '0;
      left <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      result <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= WIDE'(numerator);
        divisor <= WIDE'(denominator) << (QUOTIENT_BITS - 1);
        left <= ($bits(left))'(QUOTIENT_BITS);
        result <= too_large ? '1 : '0;
        busy <= !too_large;
        done <= too_large;
      end else if (busy) begin
        if (remainder >= divisor) begin
          remainder <= remainder - divisor;
          result <= {result[QUOTIENT_BITS-2:0], 1'b1};
        end else begin
          result <= {result[QUOTIENT_BITS-2:0], 1'b0};
        end
        divisor <= divisor >> 1;
        left <= left - 1'b1;
        if (left == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule
