// regs on an unrelated pclk: NDIV acceptance, the REFB side's view and read-back
`timescale 1ns/1ps
module regs_tb;
  import pll_pkg::*;

  logic pclk = 1'b0;
  logic refb = 1'b0;
  logic rst_n;
  logic [3:0] address = ADDR_STATUS;
  logic write = 1'b0;
  logic [7:0] write_data = '0;
  logic [7:0] read_data;

  logic enable, cal_start, preset, resume, auto_relock;
  logic [4:0] ndiv;
  logic ndiv_written, clear;
  logic [6:0] preset_band, preset_fine, kp;
  logic [7:0] preset_gain, preset_slope;
  logic [23:0] preset_legratio;
  logic [5:0] ki;

  regs dut (
    .pclk, .pclk_rst_n(rst_n), .address, .write, .write_data, .read_data, .refb,
    .refb_rst_n(rst_n), .enable, .cal_start, .preset, .resume, .auto_relock, .ndiv, .ndiv_written,
    .clear, .preset_band, .preset_fine, .preset_gain, .preset_slope, .preset_legratio, .kp, .ki,
    .band(7'd85), .fine(7'd41), .gain(8'd77), .slope(8'd73), .legratio(24'h1a1b1c),
    .locked(1'b1), .lol(1'b0), .cal_fail(1'b0), .cause(2'd0), .state(4'd7)
  );

  always #3.1 pclk = ~pclk;
  always #2 refb = ~refb;

  int events = 0;
  always @(posedge refb) if (ndiv_written) events++;

  task automatic bus_write(input logic [3:0] where, input logic [7:0] value);
    @(negedge pclk);
    address = where;
    write_data = value;
    write = 1'b1;
    @(negedge pclk);
    write = 1'b0;
    address = ADDR_STATUS;
  endtask

  task automatic bus_read(input logic [3:0] where, output logic [7:0] value);
    @(negedge pclk);
    address = where;
    #1 value = read_data;
    address = ADDR_STATUS;
  endtask

  task automatic try_ndiv(input logic [7:0] value);
    logic [7:0] status;
    logic [7:0] readback;
    int earlier;
    earlier = events;
    bus_write(ADDR_NDIV, value);
    repeat (12) @(posedge refb);
    bus_read(ADDR_STATUS, status);
    bus_read(ADDR_NDIV, readback);
    $display("ndiv %0d bad_n %0d readback %0d refb %0d events %0d", value, status[5], readback,
             ndiv, events - earlier);
  endtask

  logic [7:0] value;
  int events_before;

  initial begin
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #20 rst_n = 1'b1;
    repeat (8) @(posedge refb);
    $display("defaults ndiv %0d kp %0d ki %0d enable %0d", ndiv, kp, ki, enable);

    try_ndiv(8'd13);
    try_ndiv(8'd19);
    try_ndiv(8'd0);
    try_ndiv(8'd31);
    try_ndiv(8'd14);
    try_ndiv(8'd18);
    try_ndiv(8'd50);

    // two NDIV writes behind a transfer in flight go out in one word
    events_before = events;
    bus_write(ADDR_KP, 8'd17);
    bus_write(ADDR_NDIV, 8'd15);
    bus_write(ADDR_NDIV, 8'd17);
    repeat (12) @(posedge refb);
    $display("pair refb %0d events %0d", ndiv, events - events_before);

    // a burst arrives whole
    bus_write(ADDR_BAND, 8'd86);
    bus_write(ADDR_FINE, 8'd99);
    bus_write(ADDR_GAIN, 8'd77);
    bus_write(ADDR_CTRL, 8'b00101);
    repeat (12) @(posedge refb);
    $display("burst band %0d fine %0d gain %0d enable %0d preset %0d", preset_band, preset_fine,
             preset_gain, enable, preset);

    bus_read(ADDR_BAND, value);
    $write("read band %0d", value);
    bus_read(ADDR_FINE, value);
    $write(" fine %0d", value);
    bus_read(ADDR_GAIN, value);
    $write(" gain %0d", value);
    bus_read(ADDR_LEGRATIO1, value);
    $write(" ratio1 %0d", value);
    bus_read(ADDR_STATE, value);
    $write(" state %0d", value);
    bus_read(ADDR_STATUS, value);
    $display(" locked %0d", value[0]);
    $finish;
  end

endmodule
