// Flags a missing CKR while the ring is enabled.
// A CKR flop toggles on every edge and REFB watches it through a synchroniser.
// The count starts when en rises and restarts on every toggle seen, so the same
// limit covers a ring that never starts and a CKR that stops later. ALIGN stops
// PCLK for a few cycles only, well inside the limit.
module watchdog #(
  parameter int LIMIT = 8
) (
  input  logic refb,
  input  logic refb_rst_n,
  input  logic ckr,
  input  logic ckr_rst_n,
  input  logic en,
  output logic fault
);

  logic toggle;
  logic toggle_synced;
  logic toggle_seen;
  logic [$clog2(LIMIT+1)-1:0] quiet;

  // CKR side
  always_ff @(posedge ckr or negedge ckr_rst_n)
    if (!ckr_rst_n) toggle <= 1'b0;
    else toggle <= ~toggle;

  // REFB side
  bit_sync toggle_sync (
    .clk  (refb),
    .rst_n(refb_rst_n),
    .d    (toggle),
    .q    (toggle_synced)
  );

  always_ff @(posedge refb or negedge refb_rst_n)
    if (!refb_rst_n) begin
      toggle_seen <= 1'b0;
      quiet <= '0;
      fault <= 1'b0;
    end else begin
      toggle_seen <= toggle_synced;
      if (!en) begin
        quiet <= '0;
        fault <= 1'b0;
      end else if (toggle_synced != toggle_seen) begin
        quiet <= '0;
      end else if (quiet == ($bits(quiet))'(LIMIT - 1)) begin
        fault <= 1'b1;
      end else begin
        quiet <= quiet + 1'b1;
      end
    end

endmodule
