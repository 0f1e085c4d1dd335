// pll_ctrl for d_cosim: vectors of 17 to 31 bits keep Verilator's port order
module pll_cosim (
  input  logic [21:0] in_a,
  input  logic [18:0] in_b,
  input  logic [20:0] in_c,
  output logic [30:0] out_a,
  output logic [21:0] out_b,
  output logic [20:0] out_c,
  output logic [21:0] out_d
);

  logic refb, ckr, rst_n, enable, preset, resume;
  logic [15:0] q;
  logic [6:0] preset_band, preset_fine, kp;
  logic [4:0] n;
  logic [7:0] preset_gain;
  logic [5:0] ki;

  logic en, sync;
  logic [2:0] s;
  logic [1:0] leg;
  logic [4:0] cap;
  logic [63:0] fine;
  logic [6:0] fine_code;
  logic signed [4:0] error;
  logic locked, geared, status_locked, lol;
  logic [3:0] state;

  assign {refb, ckr, rst_n, enable, preset, resume, q} = in_a;
  assign {preset_band, preset_fine, n} = in_b;
  assign {preset_gain, kp, ki} = in_c;

  pll_ctrl dut (
    .refb, .ckr, .rst_n, .enable, .preset, .resume, .preset_band, .preset_fine, .preset_gain,
    .kp, .ki, .n, .q, .en, .sync, .s, .leg, .cap, .fine, .fine_code, .error, .locked,
    .geared, .status_locked, .lol, .state
  );

  // d_cosim outputs start at 0 before the logic's reset is seen, and the divider
  // needs sync high for its operating point, so sync leaves inverted.
  assign out_a = {en, !sync, s, leg, cap, fine_code, error, locked, status_locked, lol, state};
  assign {out_b, out_c, out_d} = {fine, geared};

endmodule
