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

  // sender
  bit_sync acknowledge_sync (
    .clk  (send_clk),
    .rst_n(send_rst_n),
    .d    (acknowledge),
    .q    (acknowledge_synced)
  );

  assign ready = (request == acknowledge_synced);

  always_ff @(posedge send_clk or negedge send_rst_n)
    if (!send_rst_n) begin
      held <= '0;
      request <= 1'b0;
    end else if (send && ready) begin
      held <= send_data;
      request <= ~request;
    end

  // receiver
  bit_sync request_sync (
    .clk  (receive_clk),
    .rst_n(receive_rst_n),
    .d    (request),
    .q    (request_synced)
  );

  always_ff @(posedge receive_clk or negedge receive_rst_n)
    if (!receive_rst_n) begin
      receive_data <= RESET;
      acknowledge <= 1'b0;
      update <= 1'b0;
    end else begin
      update <= (request_synced != acknowledge);
      if (request_synced != acknowledge) begin
        receive_data <= held;
        acknowledge <= request_synced;
      end
    end

endmodule
