// Carries a control word from the REFB domain to the CKR domain.
// The sender holds the word and toggles a request, and the receiver copies the
// word once the request has passed its synchroniser and returns it as the
// acknowledge. A new word is taken only after the acknowledge has come back, so
// the held word is always stable while the receiver copies it.
module control_crossing #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  // REFB side
  input  logic             send_clk,
  input  logic             send_rst_n,
  input  logic             send,
  input  logic [WIDTH-1:0] send_data,
  output logic             ready,

  // CKR side
  input  logic             receive_clk,
  input  logic             receive_rst_n,
  output logic [WIDTH-1:0] receive_data,
  output logic             update
);

  logic [WIDTH-1:0] held;
  logic request;
  logic acknowledge;
  logic request_synced;
  logic acknowledge_synced;
  logic take;
  logic copy;
  logic held_clk;
  logic copy_clk;

  // sender
  bit_sync acknowledge_sync (
    .clk  (send_clk),
    .rst_n(send_rst_n),
    .d    (acknowledge),
    .q    (acknowledge_synced)
  );

  assign ready = (request == acknowledge_synced);
  assign take = send && ready;

  // The word registers are clocked only when they load.
  clock_gate held_gate (
    .clk      (send_clk),
    .enable   (take),
    .gated_clk(held_clk)
  );

  always_ff @(posedge held_clk or negedge send_rst_n)
    if (!send_rst_n) held <= '0;
    else held <= send_data;

  always_ff @(posedge send_clk or negedge send_rst_n)
    if (!send_rst_n) request <= 1'b0;
    else if (take) request <= ~request;

  // receiver
  bit_sync request_sync (
    .clk  (receive_clk),
    .rst_n(receive_rst_n),
    .d    (request),
    .q    (request_synced)
  );

  assign copy = (request_synced != acknowledge);

  clock_gate receive_gate (
    .clk      (receive_clk),
    .enable   (copy),
    .gated_clk(copy_clk)
  );

  always_ff @(posedge copy_clk or negedge receive_rst_n)
    if (!receive_rst_n) receive_data <= RESET;
    else receive_data <= held;

  always_ff @(posedge receive_clk or negedge receive_rst_n)
    if (!receive_rst_n) begin
      acknowledge <= 1'b0;
      update <= 1'b0;
    end else begin
      update <= copy;
      if (copy) acknowledge <= request_synced;
    end

endmodule
