// Fundax control and datapath.
// The sequencer runs on REFB, which exists whenever the reference does. The
// datapath runs on CKR, REFB retimed by a PCLK edge, so it samples the TDC and
// changes the DCO codes at a fixed DCO phase and stops with the ring. Words go
// from REFB to CKR through the request and acknowledge crossing, and status comes
// back through two-flop synchronisers.
module pll_ctrl
  import pll_pkg::*;
(
  input  logic                         refb,
  input  logic                         ckr,
  input  logic                         rst_n,

  // preset and loop settings
  input  logic                         enable,
  input  logic                         preset,
  input  logic                         resume,
  input  logic [BAND_BITS-1:0]         preset_band,
  input  logic [CODE_BITS-1:0]         preset_fine,
  input  logic [GAIN_BITS-1:0]         preset_gain,
  input  logic [KP_BITS-1:0]           kp,
  input  logic [KI_BITS-1:0]           ki,
  input  logic [4:0]                   n,

  // analog interface
  input  logic [15:0]                  q,
  output logic                         en,
  output logic                         sync,
  output logic [2:0]                   s,
  output logic [1:0]                   leg,
  output logic [4:0]                   cap,
  output logic [FINE_CELLS-1:0]        fine,

  // observation
  output logic [CODE_BITS-1:0]         fine_code,
  output logic signed [ERROR_BITS-1:0] error,
  output logic                         locked,
  output logic                         geared,
  output logic                         status_locked,
  output logic                         lol,
  output logic [3:0]                   state
);

  localparam int WORD_BITS = MODE_BITS + BAND_BITS + CODE_BITS + GAIN_BITS + KP_BITS + KI_BITS;

  logic refb_rst_n;
  logic ckr_rst_n;

  logic send;
  logic ready;
  logic [MODE_BITS-1:0] mode;
  logic [WORD_BITS-1:0] word;
  logic update;

  logic [MODE_BITS-1:0] datapath_mode;
  logic [BAND_BITS-1:0] datapath_band;
  logic [CODE_BITS-1:0] datapath_fine;
  logic [GAIN_BITS-1:0] datapath_gain;
  logic [KP_BITS-1:0] datapath_kp;
  logic [KI_BITS-1:0] datapath_ki;
  logic load;

  logic saturated;
  logic [CODE_BITS-1:0] fine_next;
  logic at_low;
  logic at_high;
  logic lost;
  logic lost_synced;

  // resets
  reset_sync refb_reset (
    .clk      (refb),
    .rst_n    (rst_n),
    .rst_n_out(refb_rst_n)
  );

  reset_sync ckr_reset (
    .clk      (ckr),
    .rst_n    (rst_n),
    .rst_n_out(ckr_rst_n)
  );

  // control on REFB
  sequencer sequencer (
    .clk      (refb),
    .rst_n    (refb_rst_n),
    .enable   (enable),
    .preset   (preset),
    .resume   (resume),
    .ready    (ready),
    .locked   (status_locked),
    .send     (send),
    .mode_next(mode),
    .en       (en),
    .sync     (sync),
    .state    (state)
  );

  always_ff @(posedge refb or negedge refb_rst_n)
    if (!refb_rst_n) s <= '0;
    else if (state == OFF) s <= 3'(n - 5'd14);

  always_ff @(posedge refb or negedge refb_rst_n)
    if (!refb_rst_n) lol <= 1'b0;
    else if (state == OFF) lol <= 1'b0;
    else if (lost_synced) lol <= 1'b1;

  // REFB to CKR
  control_crossing #(
    .WIDTH(WORD_BITS)
  ) crossing (
    .send_clk     (refb),
    .send_rst_n   (refb_rst_n),
    .send         (send),
    .send_data    ({mode, preset_band, preset_fine, preset_gain, kp, ki}),
    .ready        (ready),
    .receive_clk  (ckr),
    .receive_rst_n(ckr_rst_n),
    .receive_data (word),
    .update       (update)
  );

  assign {datapath_mode, datapath_band, datapath_fine, datapath_gain, datapath_kp, datapath_ki} = word;
  assign load = update && datapath_mode[MODE_LOAD];

  // datapath on CKR
  tdc_decode decode (
    .clk      (ckr),
    .rst_n    (ckr_rst_n),
    .q        (q),
    .error    (error),
    .saturated(saturated)
  );

  loop_filter filter (
    .clk        (ckr),
    .rst_n      (ckr_rst_n),
    .load       (load),
    .preset_fine(datapath_fine),
    .run        (datapath_mode[MODE_RUN]),
    .gear_enable(datapath_mode[MODE_GEAR]),
    .gain       (datapath_gain),
    .kp         (datapath_kp),
    .ki         (datapath_ki),
    .error      (error),
    .fine_next  (fine_next),
    .at_low     (at_low),
    .at_high    (at_high),
    .geared     (geared)
  );

  lock_detect detect (
    .clk        (ckr),
    .rst_n      (ckr_rst_n),
    .enable     (datapath_mode[MODE_DETECT]),
    .armed      (datapath_mode[MODE_ARM]),
    .error      (error),
    .saturated  (saturated),
    .fine_at_end(at_low || at_high),
    .locked     (locked),
    .lost       (lost)
  );

  code_register codes (
    .clk      (ckr),
    .rst_n    (ckr_rst_n),
    .load_band(load),
    .band     (datapath_band),
    .fine_next(fine_next),
    .leg      (leg),
    .cap      (cap),
    .fine     (fine),
    .fine_code(fine_code)
  );

  // CKR to REFB
  bit_sync #(
    .WIDTH(2)
  ) status_sync (
    .clk  (refb),
    .rst_n(refb_rst_n),
    .d    ({locked, lost}),
    .q    ({status_locked, lost_synced})
  );

endmodule
