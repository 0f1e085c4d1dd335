// pll_ctrl around a coarse behavioural plant, one case a run, for test_logic.py
`timescale 1ps/1fs
module pll_ctrl_tb;
  import pll_pkg::*;

  // plant: period linear in the load left on the node, legs 10 % apart, higher codes faster
  real f_base = 3.6e9;
  real leg_step = 1.10;
  real cap_weight = 0.0095;
  real fine_weight = 0.00045;
  real scale = 1.0;
  real tdc_lsb = 8.0;
  real tdc_offset = 10.0;
  real div_delay = 30.0;
  real ref_period = 4000.0;
  int dco_dead = 0;
  real drift = -0.03;

  logic refb = 1'b0;
  logic pclk_bus = 1'b0;
  logic rst_n;
  logic [3:0] address = '0;
  logic write = 1'b0;
  logic [7:0] write_data = '0;
  logic [7:0] read_data;

  logic dco = 1'b0;
  logic pclk = 1'b0;
  logic ckr = 1'b0;
  logic div = 1'b0;
  logic [4:0] cnt = 5'b11110;
  logic [15:0] q = 16'h5555;

  logic en, sync;
  logic [2:0] s;
  logic [1:0] leg;
  logic [4:0] cap;
  logic [63:0] fine;
  logic [6:0] fine_code;
  logic signed [4:0] error;
  logic locked, geared;
  logic [3:0] state;

  pll_ctrl dut (
    .refb, .ckr, .rst_n, .pclk(pclk_bus), .address, .write, .write_data, .read_data, .cnt, .q,
    .en, .sync, .s, .leg, .cap, .fine, .fine_code, .error, .locked, .geared, .state
  );

  // clocks: the bus runs at 200 MHz, unrelated to the reference
  always #(ref_period / 2) refb = ~refb;
  always #2500 pclk_bus = ~pclk_bus;

  function automatic real period_ps();
    int ones;
    ones = 0;
    for (int i = 0; i < 64; i++) ones += fine[i];
    return 1.0e12 / (scale * f_base * (leg_step ** leg))
           * (1.0 + cap_weight * (31 - cap) + fine_weight * (32 - ones));
  endfunction

  // DCO
  always begin
    if (!en || dco_dead != 0) begin
      dco = 1'b0;
      @(posedge en);
      while (dco_dead != 0) #ref_period;
    end
    #(period_ps() / 2) dco = ~dco;
  end

  // presc23 and swallow: S periods of three DCO cycles, then 7 - S of two. The
  // first DIV edge after sync falls comes N DCO edges on, as in the product.
  int position = 6;
  int rounds = 3;
  int left = 0;
  always @(posedge dco or posedge sync) begin
    if (sync) begin
      position = 6;
      rounds = 3;
      left = 14 + s;
      pclk <= 1'b0;
      div <= 1'b0;
      cnt <= 5'b11110;
    end else begin
      pclk <= 1'b0;
      left = left - 1;
      if (left <= 0) begin
        position = (position + 1) % 7;
        if (position == 0) rounds = (rounds + 1) % 4;
        left = (position < s) ? 3 : 2;
        pclk <= 1'b1;
        cnt <= {2'(rounds), 3'(position)};
        div <= #(div_delay) (position <= 2);
      end
    end
  end

  // rtflop: REFB sampled on PCLK falls, half a PCLK away from the count's changes
  always @(negedge pclk) ckr <= #20 refb;

  // TDC
  realtime div_rise = 0;
  int code;
  always @(posedge div) div_rise = $realtime;
  always @(posedge refb) begin
    if (!div) code = 0;
    else code = int'(($realtime - div_rise - tdc_offset) / tdc_lsb - 0.5);
    if (code < 0) code = 0;
    if (code > 16) code = 16;
    q <= #20 16'h5555 ^ 16'((32'd1 << code) - 1);
  end

  // bus
  task automatic bus_write(input logic [3:0] where, input logic [7:0] value);
    @(negedge pclk_bus);
    address = where;
    write_data = value;
    write = 1'b1;
    @(negedge pclk_bus);
    write = 1'b0;
    address = ADDR_STATUS;
  endtask

  task automatic bus_read(input logic [3:0] where, output logic [7:0] value);
    @(negedge pclk_bus);
    address = where;
    #1 value = read_data;
    address = ADDR_STATUS;
  endtask

  int cycles = 0;
  always @(posedge refb) cycles++;

  task automatic wait_state(input state_t wanted, input int limit, output int taken);
    int start;
    start = cycles;
    while (state_t'(state) != wanted && state_t'(state) != CALFAIL && cycles - start < limit)
      @(posedge refb);
    taken = cycles - start;
  endtask

  // 1/g of the plant at the codes in use, in GAIN units
  function automatic real plant_gain();
    int ones;
    real relative;
    ones = 0;
    for (int i = 0; i < 64; i++) ones += fine[i];
    relative = fine_weight / (1.0 + cap_weight * (31 - cap) + fine_weight * (32 - ones));
    return 16.0 * tdc_lsb / (relative * ref_period);
  endfunction

  task automatic report(input string label);
    logic [7:0] value;
    repeat (12) @(posedge refb);
    $write("%s plant_gain %0.1f", label, plant_gain());
    bus_read(ADDR_STATE, value);
    $write(" state %0d", value);
    bus_read(ADDR_STATUS, value);
    $write(" locked %0d lol %0d cal_fail %0d cause %0d bad_n %0d", value[0], value[1], value[2],
           value[4:3], value[5]);
    bus_read(ADDR_BAND, value);
    $write(" band %0d", value);
    bus_read(ADDR_FINE, value);
    $write(" fine %0d", value);
    bus_read(ADDR_GAIN, value);
    $write(" gain %0d", value);
    bus_read(ADDR_SLOPE, value);
    $write(" slope %0d", value);
    bus_read(ADDR_LEGRATIO0, value);
    $write(" ratio0 %0d", value);
    bus_read(ADDR_LEGRATIO1, value);
    $write(" ratio1 %0d", value);
    bus_read(ADDR_LEGRATIO2, value);
    $write(" ratio2 %0d", value);
    bus_read(ADDR_NDIV, value);
    $display(" ndiv %0d", value);
  endtask

  int geared_cycles = 0;
  always @(posedge ckr) if (geared) geared_cycles++;

  // loss of lock may only rise in LOCKED
  logic lol_early = 1'b0;
  always @(posedge refb)
    if (dut.lol && state_t'(state) != LOCKED && state_t'(state) != RELOCK) lol_early = 1'b1;

  // cycle trace on request
  int trace = 0;
  always @(posedge ckr)
    if (trace > 1 && en)
      $display("trace %0d state %0d error %0d fine %0d band %0d geared %0d locked %0d", cycles,
               state, error, fine_code, {leg, cap}, geared, locked);

  // state changes
  state_t seen = OFF;
  always @(posedge refb)
    if (trace != 0 && state_t'(state) != seen) begin
      $display("state %0d at %0d", state, cycles);
      seen = state_t'(state);
    end

  int n_start;
  int n_next;
  int begun;
  int taken;
  string name;

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case");
    if (!$value$plusargs("n=%d", n_start)) n_start = 16;
    if (!$value$plusargs("next=%d", n_next)) n_next = n_start;
    void'($value$plusargs("scale=%f", scale));
    void'($value$plusargs("dead=%d", dco_dead));
    void'($value$plusargs("lsb=%f", tdc_lsb));
    void'($value$plusargs("fine_weight=%f", fine_weight));
    void'($value$plusargs("trace=%d", trace));
    void'($value$plusargs("drift=%f", drift));

    #1 rst_n = 1'b0;
    #3000 rst_n = 1'b1;
    repeat (4) @(posedge pclk_bus);

    if (name == "startup" || name == "relock") begin
      bus_write(ADDR_NDIV, 8'(n_start));
      begun = cycles;
      bus_write(ADDR_CTRL, 8'b00011);
      wait_state(LOCKED, 1500, taken);
      $display("startup cycles %0d", cycles - begun);
      report("after startup");
      if (name == "relock") begin
        repeat (100) @(posedge refb);
        begun = cycles;
        bus_write(ADDR_NDIV, 8'(n_next));
        while (state_t'(state) == LOCKED) @(posedge refb);
        wait_state(LOCKED, 1500, taken);
        $display("relock cycles %0d", cycles - begun);
        report("after relock");
      end
    end else if (name == "preset" || name == "resume") begin
      bus_write(ADDR_NDIV, 8'(n_start));
      bus_write(ADDR_BAND, 8'd86);
      bus_write(ADDR_FINE, 8'd24);
      bus_write(ADDR_GAIN, 8'd77);
      bus_write(ADDR_SLOPE, 8'd73);
      bus_write(ADDR_LEGRATIO0, 8'd26);
      bus_write(ADDR_LEGRATIO1, 8'd25);
      bus_write(ADDR_LEGRATIO2, 8'd26);
      begun = cycles;
      bus_write(ADDR_CTRL, (name == "resume") ? 8'b01101 : 8'b00101);
      wait_state(LOCKED, 1500, taken);
      $display("preset cycles %0d", cycles - begun);
      $display("geared cycles %0d", geared_cycles);
      report("after preset");
      if (n_next != n_start) begin
        begun = cycles;
        bus_write(ADDR_NDIV, 8'(n_next));
        while (state_t'(state) == LOCKED) @(posedge refb);
        wait_state(LOCKED, 1500, taken);
        $display("relock cycles %0d", cycles - begun);
        report("after relock");
      end
    end else if (name == "drift") begin
      // a slow drift of the DCO while locked, 3 % down unless told, as a supply or
      // temperature change, and a channel change after it when asked
      bus_write(ADDR_NDIV, 8'(n_start));
      begun = cycles;
      bus_write(ADDR_CTRL, 8'b00011);
      wait_state(LOCKED, 1500, taken);
      $display("startup cycles %0d", cycles - begun);
      report("before drift");
      for (int i = 0; i < 3000; i++) begin
        @(posedge refb);
        scale = scale * (1.0 + drift / 3000.0);
      end
      repeat (200) @(posedge refb);
      report("after drift");
      if (n_next != n_start) begin
        begun = cycles;
        bus_write(ADDR_NDIV, 8'(n_next));
        while (state_t'(state) == LOCKED) @(posedge refb);
        wait_state(LOCKED, 1500, taken);
        $display("relock cycles %0d", cycles - begun);
        report("after relock");
      end
    end else if (name == "reset") begin
      // every output known from reset on, with the bus idle and the ring stopped
      int unknown;
      unknown = 0;
      repeat (50) begin
        @(posedge refb);
        if (^{en, sync, s, leg, cap, fine, fine_code, error, locked, geared, state, read_data}
            === 1'bx)
          unknown++;
      end
      $display("cycles with an unknown output %0d", unknown);
    end else begin
      $fatal(1, "unknown case %s", name);
    end

    $display("lol early %0d", lol_early);
    $finish;
  end

  initial begin
    #20ms $fatal(1, "time limit");
  end

endmodule
