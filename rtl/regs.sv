// Register bus on the processor's pclk, with its crossings to and from REFB.
// Writes land in pclk-side registers at once, and the whole set then goes to
// REFB as one word through the request and acknowledge crossing, so a burst of
// writes arrives together and a transfer never stalls the bus. The live state
// comes back the same way, refreshed whenever the crossing is free, so every
// register reads with the DCO stopped. NDIV outside 14 to 18 is refused and
// flagged, and an accepted NDIV write is passed on as an event.
module regs
  import pll_pkg::*;
(
  // processor side
  input  logic                  pclk,
  input  logic                  pclk_rst_n,
  input  logic [3:0]            address,
  input  logic                  write,
  input  logic [7:0]            write_data,
  output logic [7:0]            read_data,

  // REFB side
  input  logic                  refb,
  input  logic                  refb_rst_n,
  output logic                  enable,
  output logic                  cal_start,
  output logic                  preset,
  output logic                  resume,
  output logic                  auto_relock,
  output logic [4:0]            ndiv,
  output logic                  ndiv_written,
  output logic                  clear,
  output logic [BAND_BITS-1:0]  preset_band,
  output logic [CODE_BITS-1:0]  preset_fine,
  output logic [GAIN_BITS-1:0]  preset_gain,
  output logic [7:0]            preset_slope,
  output logic [23:0]           preset_legratio,
  output logic [KP_BITS-1:0]    kp,
  output logic [KI_BITS-1:0]    ki,

  // live values, on REFB
  input  logic [BAND_BITS-1:0]  band,
  input  logic [CODE_BITS-1:0]  fine,
  input  logic [GAIN_BITS-1:0]  gain,
  input  logic [7:0]            slope,
  input  logic [23:0]           legratio,
  input  logic                  locked,
  input  logic                  lol,
  input  logic                  cal_fail,
  input  logic [1:0]            cause,
  input  logic [3:0]            state
);

  localparam int SETTING_BITS = 5 + 5 + BAND_BITS + CODE_BITS + GAIN_BITS + 8 + 24 + KP_BITS
                                + KI_BITS + 2;
  localparam int LIVE_BITS = BAND_BITS + CODE_BITS + GAIN_BITS + 8 + 24 + 1 + 1 + 1 + 2 + 4;

  // pclk-side registers
  logic [4:0] ctrl_reg;
  logic [4:0] ndiv_reg;
  logic [BAND_BITS-1:0] band_reg;
  logic [CODE_BITS-1:0] fine_reg;
  logic [GAIN_BITS-1:0] gain_reg;
  logic [7:0] slope_reg;
  logic [23:0] legratio_reg;
  logic [KP_BITS-1:0] kp_reg;
  logic [KI_BITS-1:0] ki_reg;
  logic ndiv_toggle;
  logic clear_toggle;
  logic bad_n;
  logic dirty;

  logic ndiv_valid;
  logic settings_ready;
  logic [SETTING_BITS-1:0] settings;
  logic [SETTING_BITS-1:0] delivered;
  logic settings_update;
  logic ndiv_seen;
  logic [4:0] ndiv_last;
  logic clear_seen;
  logic ndiv_toggle_refb;
  logic clear_toggle_refb;

  logic [LIVE_BITS-1:0] live;

  logic [BAND_BITS-1:0] live_band;
  logic [CODE_BITS-1:0] live_fine;
  logic [GAIN_BITS-1:0] live_gain;
  logic [7:0] live_slope;
  logic [23:0] live_legratio;
  logic live_locked;
  logic live_lol;
  logic live_cal_fail;
  logic [1:0] live_cause;
  logic [3:0] live_state;

  assign ndiv_valid = (write_data[4:0] >= 5'd14) && (write_data[4:0] <= 5'd18)
                      && (write_data[7:5] == 3'd0);

  // writes
  always_ff @(posedge pclk or negedge pclk_rst_n)
    if (!pclk_rst_n) begin
      ctrl_reg <= '0;
      ndiv_reg <= NDIV_DEFAULT;
      band_reg <= BAND_DEFAULT;
      fine_reg <= FINE_DEFAULT;
      gain_reg <= GAIN_DEFAULT;
      slope_reg <= SLOPE_DEFAULT;
      legratio_reg <= {3{LEGRATIO_DEFAULT}};
      kp_reg <= KP_DEFAULT;
      ki_reg <= KI_DEFAULT;
      ndiv_toggle <= 1'b0;
      clear_toggle <= 1'b0;
      bad_n <= 1'b0;
    end else if (write) begin
      case (address)
        ADDR_CTRL: ctrl_reg <= write_data[4:0];
        ADDR_NDIV:
          if (ndiv_valid) begin
            ndiv_reg <= write_data[4:0];
            ndiv_toggle <= ~ndiv_toggle;
            bad_n <= 1'b0;
          end else begin
            bad_n <= 1'b1;
          end
        ADDR_BAND: band_reg <= write_data[BAND_BITS-1:0];
        ADDR_FINE: fine_reg <= (write_data > 8'd64) ? 7'd64 : write_data[CODE_BITS-1:0];
        ADDR_GAIN: gain_reg <= write_data;
        ADDR_SLOPE: slope_reg <= write_data;
        ADDR_LEGRATIO0: legratio_reg[7:0] <= write_data;
        ADDR_LEGRATIO1: legratio_reg[15:8] <= write_data;
        ADDR_LEGRATIO2: legratio_reg[23:16] <= write_data;
        ADDR_KP: kp_reg <= write_data[KP_BITS-1:0];
        ADDR_KI: ki_reg <= write_data[KI_BITS-1:0];
        ADDR_STATUS: begin
          clear_toggle <= ~clear_toggle;
          bad_n <= 1'b0;
        end
        default: ;
      endcase
    end

  // A write in the cycle that a transfer starts sets dirty again, so it goes
  // out with the next transfer.
  always_ff @(posedge pclk or negedge pclk_rst_n)
    if (!pclk_rst_n) dirty <= 1'b1;
    else dirty <= (dirty && !settings_ready) || write;

  // settings to REFB
  assign settings = {ctrl_reg, ndiv_reg, band_reg, fine_reg, gain_reg, slope_reg, legratio_reg,
                     kp_reg, ki_reg, ndiv_toggle, clear_toggle};

  control_crossing #(
    .WIDTH(SETTING_BITS)
  ) settings_crossing (
    .send_clk     (pclk),
    .send_rst_n   (pclk_rst_n),
    .send         (dirty),
    .send_data    (settings),
    .ready        (settings_ready),
    .receive_clk  (refb),
    .receive_rst_n(refb_rst_n),
    .receive_data (delivered),
    .update       (settings_update)
  );

  assign {auto_relock, resume, preset, cal_start, enable, ndiv, preset_band, preset_fine,
          preset_gain, preset_slope, preset_legratio, kp, ki, ndiv_toggle_refb,
          clear_toggle_refb} = delivered;

  // The word reads all zero until the first transfer, which starts at reset
  // because dirty resets high. Enable is zero in it, so nothing acts on it.
  always_ff @(posedge refb or negedge refb_rst_n)
    if (!refb_rst_n) begin
      ndiv_seen <= 1'b0;
      clear_seen <= 1'b0;
    end else begin
      ndiv_seen <= ndiv_toggle_refb;
      clear_seen <= clear_toggle_refb;
    end

  // Two NDIV writes within one transfer toggle twice and cancel, so a new value
  // counts as a write as well.
  always_ff @(posedge refb or negedge refb_rst_n)
    if (!refb_rst_n) ndiv_last <= NDIV_DEFAULT;
    else if (settings_update) ndiv_last <= ndiv;

  assign ndiv_written = settings_update && ((ndiv_toggle_refb != ndiv_seen) || (ndiv != ndiv_last));
  assign clear = settings_update && (clear_toggle_refb != clear_seen);

  // live values back to pclk, sent again as soon as each transfer completes
  /* verilator lint_off PINCONNECTEMPTY */
  control_crossing #(
    .WIDTH(LIVE_BITS)
  ) live_crossing (
    .send_clk     (refb),
    .send_rst_n   (refb_rst_n),
    .send         (1'b1),
    .send_data    ({band, fine, gain, slope, legratio, locked, lol, cal_fail, cause, state}),
    .ready        (),
    .receive_clk  (pclk),
    .receive_rst_n(pclk_rst_n),
    .receive_data (live),
    .update       ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

  assign {live_band, live_fine, live_gain, live_slope, live_legratio, live_locked, live_lol,
          live_cal_fail, live_cause, live_state} = live;

  // reads
  always_comb
    case (address)
      ADDR_CTRL: read_data = {3'd0, ctrl_reg};
      ADDR_NDIV: read_data = {3'd0, ndiv_reg};
      ADDR_BAND: read_data = {1'b0, live_band};
      ADDR_FINE: read_data = {1'b0, live_fine};
      ADDR_GAIN: read_data = live_gain;
      ADDR_SLOPE: read_data = live_slope;
      ADDR_LEGRATIO0: read_data = live_legratio[7:0];
      ADDR_LEGRATIO1: read_data = live_legratio[15:8];
      ADDR_LEGRATIO2: read_data = live_legratio[23:16];
      ADDR_KP: read_data = {1'b0, kp_reg};
      ADDR_KI: read_data = {2'd0, ki_reg};
      ADDR_STATUS: read_data = {2'd0, bad_n, live_cause, live_cal_fail, live_lol, live_locked};
      ADDR_STATE: read_data = {4'd0, live_state};
      default: read_data = 8'd0;
    endcase

endmodule
