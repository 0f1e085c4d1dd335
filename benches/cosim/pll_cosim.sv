// pll_ctrl for d_cosim: vectors of 17 to 31 bits keep Verilator's port order
module pll_cosim
  import pll_pkg::*;
(
  input  logic [21:0] in_a,
  input  logic [18:0] in_b,
  input  logic [20:0] in_c,
  output logic [30:0] out_a,
  output logic [21:0] out_b,
  output logic [20:0] out_c,
  output logic [21:0] out_d
);

  // Writes start a few REFB cycles after reset, once the bus side of pll_ctrl
  // has left its own reset.
  localparam int WAIT_CYCLES = 3;
  localparam int PRESETS = 6;

  logic refb, ckr, rst_n, enable, preset, resume;
  logic [15:0] q;
  logic [6:0] preset_band, preset_fine, kp;
  logic [4:0] n;
  logic [7:0] preset_gain;
  logic [5:0] ki;

  logic [3:0] address;
  logic write;
  logic [7:0] write_data;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] read_data;
  /* verilator lint_on UNUSEDSIGNAL */

  logic en, sync;
  logic [2:0] s;
  logic [1:0] leg;
  logic [4:0] cap;
  logic [63:0] fine;
  logic [6:0] fine_code;
  logic signed [4:0] error;
  logic locked, geared;
  logic [3:0] state;

  logic [2:0] waited;
  logic [2:0] written;
  logic [2:0] next_written;
  logic [4:0] control;
  logic [4:0] control_written;

  assign {refb, ckr, rst_n, enable, preset, resume, q} = in_a;
  assign {preset_band, preset_fine, n} = in_b;
  assign {preset_gain, kp, ki} = in_c;

  // register writer, with REFB as pclk
  assign control = {1'b0, resume, preset, 1'b0, enable};

  // Each write costs a REFB cycle before the ring can start, and the transistor run pays
  // for them at the full step, so KP, KI and NDIV are written only when they differ from
  // their reset values.
  always_comb begin
    next_written = written + 1'b1;
    if (next_written == 3'd3 && kp == KP_DEFAULT) next_written = 3'd4;
    if (next_written == 3'd4 && ki == KI_DEFAULT) next_written = 3'd5;
    if (next_written == 3'd5 && n == NDIV_DEFAULT) next_written = 3'd6;
  end

  always_ff @(posedge refb or negedge rst_n)
    if (!rst_n) begin
      waited <= '0;
      written <= '0;
      control_written <= '0;
    end else if (waited != 3'(WAIT_CYCLES)) begin
      waited <= waited + 1'b1;
    end else if (written != 3'(PRESETS)) begin
      written <= next_written;
    end else if (control != control_written) begin
      control_written <= control;
    end

  always_comb begin
    write = 1'b1;
    address = ADDR_STATUS;
    write_data = '0;
    if (waited != 3'(WAIT_CYCLES)) begin
      write = 1'b0;
    end else begin
      case (written)
        3'd0: {address, write_data} = {ADDR_BAND, 1'b0, preset_band};
        3'd1: {address, write_data} = {ADDR_FINE, 1'b0, preset_fine};
        3'd2: {address, write_data} = {ADDR_GAIN, preset_gain};
        3'd3: {address, write_data} = {ADDR_KP, 1'b0, kp};
        3'd4: {address, write_data} = {ADDR_KI, 2'b00, ki};
        3'd5: {address, write_data} = {ADDR_NDIV, 3'b000, n};
        default:
          if (control != control_written) {address, write_data} = {ADDR_CTRL, 3'b000, control};
          else write = 1'b0;
      endcase
    end
  end

  pll_ctrl dut (
    .refb, .ckr, .rst_n, .pclk(refb), .address, .write, .write_data, .read_data,
    .cnt(5'd0), .q, .en, .sync, .s, .leg, .cap, .fine, .fine_code, .error, .locked, .geared,
    .state
  );

  // d_cosim outputs start at 0 before the logic's reset is seen, and the divider
  // needs sync high for its operating point, so sync leaves inverted. The bus
  // rests on STATUS, so its lock and loss-of-lock bits fill the status slots.
  assign out_a = {en, !sync, s, leg, cap, fine_code, error, locked, read_data[0], read_data[1],
                  state};
  assign {out_b, out_c, out_d} = {fine, geared};

endmodule
