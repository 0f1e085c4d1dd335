// Fundax control and datapath.
// The register bus runs on the processor's pclk and the sequencer and watchdog
// on REFB, which exists whenever the reference does, so the PLL can start, stop
// and report with the DCO stopped. The datapath runs on CKR, REFB retimed by a
// PCLK edge, so it samples the TDC and the divider count and changes the DCO
// codes at a fixed DCO phase, and stops with the ring. Commands go from REFB to
// CKR and reports come back through request and acknowledge crossings, and the
// fast lock flags through two-flop synchronisers.
module pll_ctrl
  import pll_pkg::*;
(
  input  logic                         refb,
  input  logic                         ckr,
  input  logic                         rst_n,

  // register bus
  input  logic                         pclk,
  input  logic [3:0]                   address,
  input  logic                         write,
  input  logic [7:0]                   write_data,
  output logic [7:0]                   read_data,

  // analog interface
  input  logic [4:0]                   cnt,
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
  output logic [3:0]                   state
);

  localparam int COMMAND_BITS = $bits(command_t);
  localparam int REPORT_BITS = $bits(report_t);

  logic pclk_rst_n;
  logic refb_rst_n;
  logic ckr_rst_n;

  // settings on REFB
  logic enable;
  logic cal_start;
  logic preset;
  logic resume;
  logic auto_relock;
  logic [4:0] ndiv;
  logic ndiv_written;
  logic clear;
  logic [BAND_BITS-1:0] preset_band;
  logic [CODE_BITS-1:0] preset_fine;
  logic [GAIN_BITS-1:0] preset_gain;
  logic [7:0] preset_slope;
  logic [23:0] preset_legratio;
  logic [KP_BITS-1:0] kp;
  logic [KI_BITS-1:0] ki;

  // sequencer
  state_t sequence_state;
  logic cal_fail;
  cause_t cause;
  logic lol;
  logic [7:0] slope;
  logic [23:0] legratio;
  logic ckr_fault;
  logic send;
  logic ready;
  command_t command;
  report_t report;
  logic report_update;
  logic status_locked;
  logic status_settled;
  logic status_lost;
  logic locked_reported;

  // datapath
  command_t datapath;
  logic [COMMAND_BITS-1:0] datapath_word;
  logic update;
  logic load;
  logic [GAIN_BITS-1:0] gain;
  logic saturated;
  logic [CODE_BITS-1:0] fine_next;
  logic [CODE_BITS+3:0] level_code;
  logic at_low;
  logic at_high;
  logic settled;
  logic lost;
  logic band_load;
  logic [BAND_BITS-1:0] band_next;
  logic [BAND_BITS-1:0] result_band;
  logic [COUNT_BITS-1:0] result_count;
  logic [1:0] result_tag;
  logic result_toggle;
  logic done_toggle;
  logic signed [3:0] trim_offset;
  logic trim_holding;
  logic trim_done;
  logic trim_toggle;
  logic trim_rejected;
  logic [GAIN_BITS-1:0] trim_gain;
  logic step_up;
  logic step_down;
  logic move;
  logic signed [CARRY_BITS:0] move_by;
  logic [CARRY_BITS-1:0] carry;
  logic [REPORT_BITS-1:0] report_word;

  // resets
  reset_sync pclk_reset (
    .clk      (pclk),
    .rst_n    (rst_n),
    .rst_n_out(pclk_rst_n)
  );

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

  // The lock detector runs on CKR, so it keeps its flag once en stops the ring.
  // STATUS reads locked only in LOCKED to avoid reporting lock from OFF or CALFAIL.
  assign locked_reported = status_locked && (sequence_state == LOCKED);

  // registers
  regs registers (
    .pclk           (pclk),
    .pclk_rst_n     (pclk_rst_n),
    .address        (address),
    .write          (write),
    .write_data     (write_data),
    .read_data      (read_data),
    .refb           (refb),
    .refb_rst_n     (refb_rst_n),
    .enable         (enable),
    .cal_start      (cal_start),
    .preset         (preset),
    .resume         (resume),
    .auto_relock    (auto_relock),
    .ndiv           (ndiv),
    .ndiv_written   (ndiv_written),
    .clear          (clear),
    .preset_band    (preset_band),
    .preset_fine    (preset_fine),
    .preset_gain    (preset_gain),
    .preset_slope   (preset_slope),
    .preset_legratio(preset_legratio),
    .kp             (kp),
    .ki             (ki),
    .band           (report.band),
    .fine           (report.fine),
    .gain           (report.gain),
    .slope          (slope),
    .legratio       (legratio),
    .locked         (locked_reported),
    .lol            (lol),
    .cal_fail       (cal_fail),
    .cause          (cause),
    .state          (sequence_state)
  );

  // control on REFB
  watchdog watchdog (
    .refb      (refb),
    .refb_rst_n(refb_rst_n),
    .ckr       (ckr),
    .ckr_rst_n (ckr_rst_n),
    .en        (en),
    .fault     (ckr_fault)
  );

  sequencer sequencer (
    .clk            (refb),
    .rst_n          (refb_rst_n),
    .enable         (enable),
    .cal_start      (cal_start),
    .preset         (preset),
    .resume         (resume),
    .auto_relock    (auto_relock),
    .ndiv           (ndiv),
    .ndiv_written   (ndiv_written),
    .clear          (clear),
    .preset_band    (preset_band),
    .preset_fine    (preset_fine),
    .preset_gain    (preset_gain),
    .preset_slope   (preset_slope),
    .preset_legratio(preset_legratio),
    .kp             (kp),
    .ki             (ki),
    .report         (report),
    .report_update  (report_update),
    .locked         (status_locked),
    .settled        (status_settled),
    .lost           (status_lost),
    .ckr_fault      (ckr_fault),
    .ready          (ready),
    .send           (send),
    .command        (command),
    .en             (en),
    .sync           (sync),
    .s              (s),
    .state          (sequence_state),
    .cal_fail       (cal_fail),
    .cause          (cause),
    .lol            (lol),
    .slope          (slope),
    .legratio       (legratio)
  );

  assign state = sequence_state;

  // REFB to CKR
  control_crossing #(
    .WIDTH(COMMAND_BITS)
  ) command_crossing (
    .send_clk     (refb),
    .send_rst_n   (refb_rst_n),
    .send         (send),
    .send_data    (command),
    .ready        (ready),
    .receive_clk  (ckr),
    .receive_rst_n(ckr_rst_n),
    .receive_data (datapath_word),
    .update       (update)
  );

  assign datapath = command_t'(datapath_word);
  assign load = update && datapath.mode[MODE_LOAD];

  // datapath on CKR
  tdc_decode decode (
    .clk      (ckr),
    .rst_n    (ckr_rst_n),
    .q        (q),
    .error    (error),
    .saturated(saturated)
  );

  always_ff @(posedge ckr or negedge ckr_rst_n)
    if (!ckr_rst_n) gain <= GAIN_DEFAULT;
    else if (load) gain <= datapath.gain;
    else if (trim_done && !trim_rejected) gain <= trim_gain;

  loop_filter filter (
    .clk        (ckr),
    .rst_n      (ckr_rst_n),
    .load       (load),
    .preset_fine(datapath.fine),
    .run        (datapath.mode[MODE_RUN] && !trim_holding),
    .gear_enable(datapath.mode[MODE_GEAR]),
    .long_gear  (datapath.mode[MODE_LONG]),
    .gain       (gain),
    .kp         (datapath.kp),
    .ki         (datapath.ki),
    .error      (error),
    .move       (move),
    .move_by    (move_by),
    .fine_next  (fine_next),
    .level_code (level_code),
    .at_low     (at_low),
    .at_high    (at_high),
    .geared     (geared)
  );

  lock_detect detect (
    .clk        (ckr),
    .rst_n      (ckr_rst_n),
    .enable     (datapath.mode[MODE_DETECT]),
    .armed      (datapath.mode[MODE_ARM]),
    .error      (error),
    .saturated  (saturated),
    .fine_at_end(at_low || at_high),
    .locked     (locked),
    .settled    (settled),
    .lost       (lost)
  );

  band_count counter (
    .clk          (ckr),
    .rst_n        (ckr_rst_n),
    .cnt          (cnt),
    .start        (update),
    .op           (datapath.op),
    .wide         (datapath.wide),
    .half         (datapath.half),
    .leg          (datapath.band[6:5]),
    .code         (datapath.band[4:0]),
    .tag          (datapath.tag),
    .band_load    (band_load),
    .band_next    (band_next),
    .result_band  (result_band),
    .result_count (result_count),
    .result_tag   (result_tag),
    .result_toggle(result_toggle),
    .done_toggle  (done_toggle)
  );

  gain_trim trim (
    .clk        (ckr),
    .rst_n      (ckr_rst_n),
    .enable     (datapath.mode[MODE_TRIM]),
    .error      (error),
    .saturated  (saturated),
    .fine_code  (fine_code),
    .offset     (trim_offset),
    .holding    (trim_holding),
    .done       (trim_done),
    .done_toggle(trim_toggle),
    .rejected   (trim_rejected),
    .gain       (trim_gain)
  );

  band_step stepper (
    .clk       (ckr),
    .rst_n     (ckr_rst_n),
    .enable    (datapath.mode[MODE_STEP]),
    .fine_code (fine_code),
    .cap       (cap),
    .level_code(level_code),
    .step_up   (step_up),
    .step_down (step_down),
    .move      (move),
    .move_by   (move_by),
    .carry     (carry)
  );

  code_register codes (
    .clk         (ckr),
    .rst_n       (ckr_rst_n),
    .load_band   (load),
    .band        (datapath.band),
    .count_band  (band_load),
    .band_counted(band_next),
    .step_up     (step_up),
    .step_down   (step_down),
    .fine_next   (fine_next),
    .offset      (trim_offset),
    .leg         (leg),
    .cap         (cap),
    .fine        (fine),
    .fine_code   (fine_code)
  );

  // CKR to REFB
  assign report_word = {result_toggle, result_tag, result_band, result_count, done_toggle,
                        trim_toggle, trim_rejected, leg, cap, fine_code, gain, carry};

  // Until CKR has run, the report reads as the code register's reset state.
  /* verilator lint_off PINCONNECTEMPTY */
  control_crossing #(
    .WIDTH(REPORT_BITS),
    .RESET({1'b0, 2'd0, 7'd0, 9'd0, 1'b0, 1'b0, 1'b0, PARK_LEG, MID_CAP, CODE_BITS'(32),
            GAIN_DEFAULT, CARRY_DEFAULT})
  ) report_crossing (
    .send_clk     (ckr),
    .send_rst_n   (ckr_rst_n),
    .send         (1'b1),
    .send_data    (report_word),
    .ready        (),
    .receive_clk  (refb),
    .receive_rst_n(refb_rst_n),
    .receive_data (report),
    .update       (report_update)
  );
  /* verilator lint_on PINCONNECTEMPTY */

  bit_sync #(
    .WIDTH(3)
  ) status_sync (
    .clk  (refb),
    .rst_n(refb_rst_n),
    .d    ({locked, settled, lost}),
    .q    ({status_locked, status_settled, status_lost})
  );

endmodule
