// Start-up, channel change and failure handling on REFB.
// A start-up counts the four legs, searches the cap code in the leg nearest the
// target, presets the fine code from the residual count, then aligns, acquires,
// trims and waits for the lock window; the preset entries go straight to ALIGN.
// RELOCK predicts the new band from a count of the code in use, the slope and the
// leg ratios, and verifies it with a 3-bit search. The counting runs on CKR, and
// every command to it carries a tag so that a late result of an abandoned one is
// ignored.
module sequencer
  import pll_pkg::*;
#(
  parameter int ALIGN_HOLD = 2,
  parameter int STARTUP_TIMEOUT = 852,
  parameter int RELOCK_TIMEOUT = 492
) (
  input  logic                  clk,
  input  logic                  rst_n,

  // settings
  input  logic                  enable,
  input  logic                  cal_start,
  input  logic                  preset,
  input  logic                  resume,
  input  logic                  auto_relock,
  input  logic [4:0]            ndiv,
  input  logic                  ndiv_written,
  input  logic                  clear,
  input  logic [BAND_BITS-1:0]  preset_band,
  input  logic [CODE_BITS-1:0]  preset_fine,
  input  logic [GAIN_BITS-1:0]  preset_gain,
  input  logic [7:0]            preset_slope,
  input  logic [23:0]           preset_legratio,
  input  logic [KP_BITS-1:0]    kp,
  input  logic [KI_BITS-1:0]    ki,

  // datapath status; the fine code in it is for the registers only
  /* verilator lint_off UNUSEDSIGNAL */
  input  report_t               report,
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic                  report_update,
  input  logic                  locked,
  input  logic                  settled,
  input  logic                  lost,
  input  logic                  ckr_fault,

  // command to the datapath
  input  logic                  ready,
  output logic                  send,
  output command_t              command,

  // analog controls
  output logic                  en,
  output logic                  sync,
  output logic [2:0]            s,

  // status
  output state_t                state,
  output logic                  cal_fail,
  output cause_t                cause,
  output logic                  lol,
  output logic [7:0]            slope,
  output logic [23:0]           legratio
);

  typedef enum logic [3:0] {
    ISSUE,
    WAIT,
    DIVIDE,
    CHOOSE,
    PREDICT,
    MOVED,
    COUNTED,
    DRIFT,
    GAIN,
    LOADING,
    RECOUNT
  } step_t;

  localparam logic [MODE_BITS-1:0] IDLE_MODE = '0;
  localparam logic [MODE_BITS-1:0] LOAD_MODE = MODE_BITS'(1) << MODE_LOAD;
  localparam logic [MODE_BITS-1:0] TRACK_MODE =
      (MODE_BITS'(1) << MODE_RUN) | (MODE_BITS'(1) << MODE_DETECT);
  localparam logic [MODE_BITS-1:0] ACQUIRE_MODE = TRACK_MODE | (MODE_BITS'(1) << MODE_GEAR);
  // An acquisition that no trim follows keeps the gear for 64 cycles, so that the
  // overshoot after a long pull-in is still taken at the raised gains. Before a
  // trim it stays at 32, because the trim read 1/g up to 14 % low when it began
  // straight after the longer gear.
  localparam logic [MODE_BITS-1:0] LONG_GEAR = MODE_BITS'(1) << MODE_LONG;
  localparam logic [MODE_BITS-1:0] TRIM_MODE =
      (MODE_BITS'(1) << MODE_RUN) | (MODE_BITS'(1) << MODE_TRIM);
  localparam logic [MODE_BITS-1:0] LOCKED_MODE =
      TRACK_MODE | (MODE_BITS'(1) << MODE_ARM) | (MODE_BITS'(1) << MODE_STEP);
  localparam int TIMER_BITS = 10;

  // A relock prediction this close to the bank's end moves to the next leg when
  // there is one, because the slope is least sure far from the count and a search
  // pinned at the end costs another count and search.
  localparam logic signed [8:0] NEAR_BOTTOM = 9'sd3;
  localparam logic signed [8:0] NEAR_TOP = 9'sd28;
  // A prediction from a count scaled by a leg ratio also carries the ratio's error,
  // and at the cold corners it fell 6 codes short, so it must lie further inside
  // the bank to be counted in that leg.
  localparam logic signed [8:0] SCALED_BOTTOM = 9'sd6;
  localparam logic signed [8:0] SCALED_TOP = 9'sd25;

  step_t step;
  logic issue;
  logic pending;
  logic delivered;

  // sequence flags
  logic preset_entry;
  logic resume_entry;
  logic trim_needed;
  logic relocking;
  logic retry;
  logic calibrated;
  logic [1:0] moves;
  logic moved_up;
  logic [TIMER_BITS-1:0] timer;
  logic [TIMER_BITS-1:0] limit;
  logic [$clog2(ALIGN_HOLD+1)-1:0] hold_count;
  logic [4:0] n_active;
  logic [4:0] n_gain;
  logic [1:0] leg_gain;

  // datapath events
  logic result_seen;
  logic done_seen;
  logic trim_seen;
  logic [1:0] tag;
  logic result_event;
  logic done_event;
  logic trim_event;
  logic op_done;

  // window records
  logic [COUNT_BITS-1:0] leg_count [4];
  logic [2:0] window_index;
  logic [COUNT_BITS-1:0] first_count;
  logic [COUNT_BITS-1:0] second_count;
  logic [COUNT_BITS-1:0] last_count;
  logic pass_valid;
  logic fail_valid;
  logic [4:0] pass_code;
  logic [4:0] fail_code;
  logic [COUNT_BITS-1:0] pass_count;
  logic [COUNT_BITS-1:0] fail_count;
  logic [7:0] code_sum;
  logic [COUNT_BITS+2:0] count_sum;

  // working values
  logic [1:0] work_leg;
  logic [4:0] work_code;
  logic [COUNT_BITS-1:0] work_count;
  logic [GAIN_BITS-1:0] work_gain;
  logic [1:0] gain_leg;
  logic [4:0] chosen_code;
  logic [4:0] cap_gain;
  logic [4:0] cap_now;
  logic [7:0] step_share;
  logic [CODE_BITS-1:0] chosen_fine;

  // start-up recount of a tie
  logic recounted;
  logic [4:0] tie_code;
  logic [COUNT_BITS:0] low_sum;
  logic [COUNT_BITS:0] high_sum;

  // divider jobs: three leg ratios, the slope, then the slope's share of a cap step
  logic [4:0] jobs;
  logic job_running;
  logic [2:0] job_index;
  logic job_start;
  logic job_done;
  logic [17:0] job_numerator;
  logic [COUNT_BITS-1:0] job_denominator;
  logic [7:0] job_result;

  // combinational results
  logic [1:0] nearest_leg;
  logic choose_pass;
  logic [4:0] nearest_code;
  logic [COUNT_BITS-1:0] nearest_count;
  logic tied;
  logic keep_low;
  logic [4:0] search_code;
  logic [COUNT_BITS:0] search_sum;
  logic upper_by_fit;
  logic pinned_fast;
  logic pinned_slow;
  logic signed [8:0] predicted;
  logic [4:0] predicted_code;
  logic [1:0] scaled_leg;
  logic [COUNT_BITS-1:0] scale_input;
  logic [COUNT_BITS-1:0] scaled_up;
  logic [COUNT_BITS-1:0] scaled_down;
  logic [CODE_BITS-1:0] fine_preset;
  logic [GAIN_BITS-1:0] gain_for_n;
  logic [GAIN_BITS-1:0] gain_for_drift;
  logic can_move;
  logic [4:0] narrow_base;
  logic timeout;

  // arithmetic

  function automatic logic [4:0] clamp_code(input logic signed [8:0] value);
    if (value < 0) return 5'd0;
    if (value > 9'sd31) return 5'd31;
    return value[4:0];
  endfunction

  // cap code at which count would reach the target, with the slope in codes per
  // count of 1/128; a higher code is faster
  function automatic logic signed [8:0] predict(input logic [4:0] code,
                                                input logic [COUNT_BITS-1:0] count,
                                                input logic [7:0] codes_per_count);
    logic signed [COUNT_BITS+1:0] excess;
    logic signed [COUNT_BITS+10:0] scaled;
    logic signed [COUNT_BITS+10:0] moved;
    excess = $signed({2'b00, TARGET}) - $signed({2'b00, count});
    scaled = excess * $signed({1'b0, codes_per_count});
    moved = (scaled + 64) >>> 7;
    if (moved > 127) moved = 127;
    if (moved < -128) moved = -128;
    return $signed({4'd0, code}) + 9'(moved);
  endfunction

  // value times 1 + x/256
  function automatic logic [COUNT_BITS-1:0] scale_up(input logic [COUNT_BITS-1:0] value,
                                                     input logic [7:0] x);
    logic [COUNT_BITS+9:0] product;
    product = ({10'd0, value} * (19'd256 + {11'd0, x}) + 19'd128) >> 8;
    return (product > {10'd0, {COUNT_BITS{1'b1}}}) ? {COUNT_BITS{1'b1}} : product[COUNT_BITS-1:0];
  endfunction

  // value over 1 + x/256, as 1 - y + y^2 - y^3, which is 0.4 % off at the largest ratio
  function automatic logic [COUNT_BITS-1:0] scale_down(input logic [COUNT_BITS-1:0] value,
                                                       input logic [7:0] x);
    logic [COUNT_BITS+8:0] first;
    logic [COUNT_BITS+8:0] second;
    logic [COUNT_BITS+8:0] third;
    first = ({8'd0, value} * {{COUNT_BITS{1'b0}}, x}) >> 8;
    second = (first * {{COUNT_BITS{1'b0}}, x}) >> 8;
    third = (second * {{COUNT_BITS{1'b0}}, x}) >> 8;
    return COUNT_BITS'({8'd0, value} - first + second - third);
  endfunction

  function automatic command_t word(input logic [MODE_BITS-1:0] mode, input op_t op,
                                    input logic wide, input logic [1:0] word_tag,
                                    input logic [BAND_BITS-1:0] band_value,
                                    input logic [CODE_BITS-1:0] fine_value,
                                    input logic [GAIN_BITS-1:0] gain_value);
    command_t result;
    result.mode = mode;
    result.op = op;
    result.wide = wide;
    result.half = (op == OP_COUNT);
    result.tag = word_tag;
    result.band = band_value;
    result.fine = fine_value;
    result.gain = gain_value;
    result.kp = kp;
    result.ki = ki;
    return result;
  endfunction

  function automatic logic [7:0] ratio(input logic [1:0] index);
    case (index)
      2'd0: return legratio[7:0];
      2'd1: return legratio[15:8];
      default: return legratio[23:16];
    endcase
  endfunction

  // 65536 / N
  function automatic logic [12:0] reciprocal(input logic [4:0] n);
    case (n)
      5'd14: return 13'd4681;
      5'd15: return 13'd4369;
      5'd17: return 13'd3855;
      5'd18: return 13'd3641;
      default: return 13'd4096;
    endcase
  endfunction

  // command handshake
  assign send = ready && (issue || pending);
  assign delivered = ready && !pending && !issue;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) pending <= 1'b0;
    else pending <= (issue || pending) && !ready;

  // datapath events
  assign result_event = report_update && (report.result_toggle != result_seen)
                        && (report.result_tag == tag);
  assign done_event = report_update && (report.done_toggle != done_seen)
                      && (report.result_tag == tag);
  assign trim_event = report_update && (report.trim_toggle != trim_seen);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      result_seen <= 1'b0;
      done_seen <= 1'b0;
      trim_seen <= 1'b0;
      op_done <= 1'b0;
    end else begin
      if (report_update) begin
        result_seen <= report.result_toggle;
        done_seen <= report.done_toggle;
        trim_seen <= report.trim_toggle;
      end
      // one cycle later, so that the last window is on record
      op_done <= done_event;
    end

  // window records
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 4; i++) leg_count[i] <= '0;
      window_index <= '0;
      first_count <= '0;
      second_count <= '0;
      last_count <= '0;
      pass_valid <= 1'b0;
      fail_valid <= 1'b0;
      pass_code <= '0;
      fail_code <= '0;
      pass_count <= '0;
      fail_count <= '0;
      code_sum <= '0;
      count_sum <= '0;
    end else if (issue && command.op != OP_NONE) begin
      window_index <= '0;
      pass_valid <= 1'b0;
      fail_valid <= 1'b0;
      code_sum <= '0;
      count_sum <= '0;
    end else if (result_event) begin
      code_sum <= code_sum + {3'd0, report.result_band[4:0]};
      count_sum <= count_sum + {3'd0, report.result_count};
      if (command.op == OP_LEGS) leg_count[report.result_band[6:5]] <= report.result_count;
      if (window_index == 0) first_count <= report.result_count;
      if (window_index == 1) second_count <= report.result_count;
      if (window_index != 3'd7) window_index <= window_index + 1'b1;
      last_count <= report.result_count;
      if (report.result_count < TARGET) begin
        if (!pass_valid || report.result_band[4:0] > pass_code) begin
          pass_valid <= 1'b1;
          pass_code <= report.result_band[4:0];
          pass_count <= report.result_count;
        end
      end else if (!fail_valid || report.result_band[4:0] < fail_code) begin
        fail_valid <= 1'b1;
        fail_code <= report.result_band[4:0];
        fail_count <= report.result_count;
      end
    end

  // leg nearest the target at mid band
  always_comb begin
    logic [COUNT_BITS-1:0] best;
    logic [COUNT_BITS-1:0] distance;
    nearest_leg = 2'd0;
    best = '1;
    for (int i = 0; i < 4; i++) begin
      distance = (leg_count[i] > TARGET) ? leg_count[i] - TARGET : TARGET - leg_count[i];
      if (distance < best) begin
        best = distance;
        nearest_leg = 2'(i);
      end
    end
  end

  // Nearest of the two codes either side of the target. The highest code below
  // the target is the pass, the lowest at or above it the fail.
  always_comb begin
    if (state == RELOCK && tied)
      choose_pass = !upper_by_fit;
    else if (pass_valid && fail_valid)
      choose_pass = (TARGET - pass_count) <= (fail_count - TARGET);
    else
      choose_pass = pass_valid;
    nearest_code = choose_pass ? pass_code : fail_code;
    nearest_count = choose_pass ? pass_count : fail_count;
    pinned_fast = !choose_pass && fail_code == 5'd0 && fail_count > TARGET;
    pinned_slow = choose_pass && pass_code == 5'd31;
  end

  // A count is whole, so two codes whose distances differ by one count at most
  // can lie either way. The start-up counts both once more and compares the
  // 64-cycle sums, whose distances to twice the target may fall on either side.
  always_comb begin
    logic [COUNT_BITS:0] below;
    logic [COUNT_BITS:0] above;
    logic [COUNT_BITS:0] twice;
    logic [COUNT_BITS:0] low_distance;
    logic [COUNT_BITS:0] high_distance;
    below = {1'b0, TARGET - pass_count};
    above = {1'b0, fail_count - TARGET};
    tied = pass_valid && fail_valid && fail_code == pass_code + 5'd1
           && (below + 1'b1 >= above) && (above + 1'b1 >= below);
    twice = {TARGET, 1'b0};
    low_distance = (low_sum > twice) ? low_sum - twice : twice - low_sum;
    high_distance = (high_sum > twice) ? high_sum - twice : twice - high_sum;
    keep_low = low_distance <= high_distance;
    search_code = !recounted ? nearest_code : keep_low ? tie_code : tie_code + 5'd1;
    search_sum = !recounted ? {nearest_count, 1'b0} : keep_low ? low_sum : high_sum;
  end

  // RELOCK has no time for a recount. Each window of its search, moved to the
  // target along the slope, gives an estimate of the code at which the count
  // meets the target, and a tie goes to the code nearer their mean.
  always_comb begin
    logic signed [23:0] shortfall;
    logic signed [23:0] estimate;
    logic signed [23:0] middle;
    shortfall = 24'($signed({1'b0, window_index}) * $signed({1'b0, TARGET}))
                - $signed({12'd0, count_sum});
    estimate = $signed({9'd0, code_sum, 7'd0}) + shortfall * $signed({16'd0, slope});
    middle = $signed({9'd0, 8'(window_index * pass_code), 7'd0})
             + $signed({15'd0, window_index, 6'd0});
    upper_by_fit = estimate > middle;
  end

  // band and fine predictions
  assign predicted = predict(work_code, work_count, slope);
  assign predicted_code = clamp_code(predicted);
  // One pair of leg scalings serves a count moved to the next leg and the gain
  // stepped leg by leg, as they are used in different steps.
  always_comb begin
    if (step == GAIN) begin
      scale_input = {1'b0, work_gain};
      scaled_leg = gain_leg;
    end else begin
      scale_input = (step == CHOOSE) ? nearest_count : work_count;
      scaled_leg = work_leg;
    end
  end

  assign scaled_up = scale_up(scale_input, ratio(scaled_leg));
  assign scaled_down = scale_down(scale_input,
                                  (scaled_leg == 0) ? 8'd0 : ratio(scaled_leg - 2'd1));
  assign narrow_base = (predicted_code < 5'd4) ? 5'd0
                       : (predicted_code > 5'd28) ? 5'd24 : predicted_code - 5'd4;

  // Fine code that cancels the residual count, through the carry and the slope.
  // When a relock has counted both neighbours, each gives an estimate of the
  // residual, one cap step (the carry) apart, and we take their mean, which
  // halves the error of a whole-count reading (about 10 fine codes). A start-up
  // keeps the single count, since a lower preset there met the shorter gear it
  // needs for the trim and slewed for 100 cycles (2.9 us at ss_0p665v_m40c).
  always_comb begin
    logic signed [COUNT_BITS+2:0] residual;
    logic signed [COUNT_BITS+CARRY_BITS+12:0] product;
    logic signed [COUNT_BITS+CARRY_BITS+12:0] carry_step;
    logic signed [COUNT_BITS+CARRY_BITS+12:0] offset;
    carry_step = $signed({{(COUNT_BITS+6){1'b0}}, report.carry, 7'd0});
    if (state == RELOCK && pass_valid && fail_valid && fail_code == pass_code + 5'd1) begin
      residual = $signed({2'b00, TARGET, 1'b0}) - $signed({3'b000, pass_count})
                 - $signed({3'b000, fail_count});
      if (!choose_pass) carry_step = -carry_step;
    end else begin
      residual = $signed({2'b00, TARGET, 1'b0}) - $signed({2'b00, search_sum});
      carry_step = '0;
    end
    product = residual * $signed({1'b0, report.carry}) * $signed({1'b0, slope}) + carry_step;
    offset = (product + 2048) >>> 12;
    if (offset < -32) fine_preset = '0;
    else if (offset > 32) fine_preset = CODE_BITS'(FINE_CELLS);
    else fine_preset = CODE_BITS'(32 + offset);
  end

  // gain for the new N; 1/g falls as the frequency rises within a leg
  always_comb begin
    logic [25:0] product;
    product = ({18'd0, report.gain} * {21'd0, n_gain} * {13'd0, reciprocal(n_active)}
               + 26'd32768) >> 16;
    if (product > 26'd255) gain_for_n = 8'd255;
    else if (product == 0) gain_for_n = 8'd1;
    else gain_for_n = product[7:0];
  end

  // The cap steps taken in LOCKED since the gain was set show how far the ring
  // has drifted. At a fixed frequency 1/g follows the ring's load, so each step
  // up, which took load off, lowers the gain by the step's share.
  always_comb begin
    logic signed [5:0] steps;
    logic signed [16:0] factor;
    logic [25:0] product;
    steps = $signed({1'b0, cap_now}) - $signed({1'b0, cap_gain});
    factor = 17'sd8192 - steps * $signed({1'b0, step_share});
    if (factor < 17'sd4096) factor = 17'sd4096;
    product = ({18'd0, work_gain} * 26'(factor) + 26'd4096) >> 13;
    if (product > 26'd255) gain_for_drift = 8'd255;
    else if (product == 0) gain_for_drift = 8'd1;
    else gain_for_drift = product[7:0];
  end

  // divider jobs
  always_comb begin
    job_numerator = '0;
    job_denominator = '1;
    case (job_index)
      3'd3: begin
        job_numerator = 18'd1024;
        job_denominator = (first_count > second_count) ? first_count - second_count
                                                       : second_count - first_count;
      end
      // 8192 / (224 * SLOPE / 128), a cap step's share of the frequency in 1/8192
      3'd4: begin
        job_numerator = 18'd4681;
        job_denominator = {1'b0, slope};
      end
      default: begin
        job_denominator = leg_count[job_index[1:0]];
        if (leg_count[job_index[1:0] + 2'd1] > leg_count[job_index[1:0]])
          job_numerator = 18'(leg_count[job_index[1:0] + 2'd1] - leg_count[job_index[1:0]]) << 8;
      end
    endcase
  end

  quotient #(
    .NUMERATOR_BITS  (18),
    .DENOMINATOR_BITS(COUNT_BITS),
    .QUOTIENT_BITS   (8)
  ) divide (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (job_start),
    .numerator  (job_numerator),
    .denominator(job_denominator),
    .done       (job_done),
    .result     (job_result)
  );

  // A relock may move two legs at most, so a band that no leg reaches ends in
  // the timeout rather than in a loop between legs.
  assign can_move = (moves != 2'd2);

  assign timeout = (state != LOCKED) && (timer == limit);

  // sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      step <= ISSUE;
      issue <= 1'b0;
      command <= '0;
      en <= 1'b0;
      sync <= 1'b1;
      s <= 3'd2;
      cal_fail <= 1'b0;
      cause <= CAUSE_NO_BAND;
      lol <= 1'b0;
      slope <= SLOPE_DEFAULT;
      legratio <= {3{LEGRATIO_DEFAULT}};
      preset_entry <= 1'b0;
      resume_entry <= 1'b0;
      trim_needed <= 1'b0;
      relocking <= 1'b0;
      retry <= 1'b0;
      calibrated <= 1'b0;
      moves <= '0;
      moved_up <= 1'b0;
      timer <= '0;
      limit <= TIMER_BITS'(STARTUP_TIMEOUT);
      hold_count <= '0;
      n_active <= NDIV_DEFAULT;
      n_gain <= NDIV_DEFAULT;
      leg_gain <= PARK_LEG;
      tag <= '0;
      work_leg <= '0;
      work_code <= '0;
      work_count <= '0;
      work_gain <= '0;
      gain_leg <= '0;
      chosen_code <= '0;
      chosen_fine <= '0;
      recounted <= 1'b0;
      tie_code <= '0;
      low_sum <= '0;
      high_sum <= '0;
      cap_gain <= MID_CAP;
      cap_now <= MID_CAP;
      step_share <= 8'd64;
      jobs <= '0;
      job_running <= 1'b0;
      job_index <= '0;
      job_start <= 1'b0;
    end else begin
      issue <= 1'b0;
      job_start <= 1'b0;
      s <= 3'(n_active - 5'd14);
      if (clear) lol <= 1'b0;

      // divider jobs, in the background
      if (job_done) begin
        case (job_index)
          3'd0: legratio[7:0] <= job_result;
          3'd1: legratio[15:8] <= job_result;
          3'd2: legratio[23:16] <= job_result;
          3'd3: slope <= job_result;
          default: step_share <= job_result;
        endcase
        jobs[job_index] <= 1'b0;
        if (job_index == 3'd3) jobs[4] <= 1'b1;
        job_running <= 1'b0;
      end else if (!job_running && jobs != 0) begin
        job_running <= 1'b1;
        job_start <= 1'b1;
        job_index <= jobs[0] ? 3'd0 : jobs[1] ? 3'd1 : jobs[2] ? 3'd2 : jobs[3] ? 3'd3 : 3'd4;
      end

      // sequence timer
      if (state == OFF || state == CALFAIL || (state == LOCKED && !relocking)) timer <= '0;
      else if (timer != limit) timer <= timer + 1'b1;

      if (!enable) begin
        if (state != OFF) begin
          state <= OFF;
          issue <= 1'b1;
          command.mode <= IDLE_MODE;
          command.op <= OP_NONE;
        end
        en <= 1'b0;
        sync <= 1'b1;
        relocking <= 1'b0;
        if (ndiv >= 5'd14 && ndiv <= 5'd18) n_active <= ndiv;

      end else if (ckr_fault && state != OFF && state != CALFAIL) begin
        state <= CALFAIL;
        step <= ISSUE;
        cal_fail <= 1'b1;
        cause <= CAUSE_NO_CKR;

      end else if (timeout) begin
        if (relocking && !retry) begin
          state <= START;
          step <= ISSUE;
          retry <= 1'b1;
          preset_entry <= 1'b0;
          resume_entry <= 1'b0;
          timer <= '0;
          limit <= TIMER_BITS'(STARTUP_TIMEOUT);
        end else begin
          state <= CALFAIL;
          step <= ISSUE;
          cal_fail <= 1'b1;
          cause <= CAUSE_TIMEOUT;
        end

      end else if (ndiv_written && state != OFF && state != CALFAIL) begin
        n_active <= ndiv;
        step <= ISSUE;
        timer <= '0;
        // RELOCK scales the gain it finds, so a start-up that has not trimmed yet
        // starts again rather than relock on the untrimmed GAIN.
        if (calibrated && !trim_needed && state != START && state != LEGSEL && state != SEARCH) begin
          state <= RELOCK;
          relocking <= 1'b1;
          retry <= 1'b0;
          limit <= TIMER_BITS'(RELOCK_TIMEOUT);
        end else begin
          state <= START;
        end

      end else begin
        case (state)
          OFF: begin
            en <= 1'b0;
            sync <= 1'b1;
            if (ndiv >= 5'd14 && ndiv <= 5'd18) n_active <= ndiv;
            if (preset || cal_start) begin
              state <= START;
              step <= ISSUE;
              preset_entry <= preset;
              resume_entry <= preset && resume;
              cal_fail <= 1'b0;
              lol <= 1'b0;
              relocking <= 1'b0;
              retry <= 1'b0;
              timer <= '0;
              limit <= TIMER_BITS'(STARTUP_TIMEOUT);
            end
          end

          // the divider must run here, because CKR needs PCLK
          START:
            case (step)
              ISSUE: begin
                en <= 1'b1;
                sync <= 1'b0;
                issue <= 1'b1;
                command <= word(LOAD_MODE, OP_NONE, 1'b0, tag,
                                preset_entry ? preset_band : {PARK_LEG, MID_CAP},
                                preset_entry ? preset_fine : CODE_BITS'(32), preset_gain);
                n_gain <= n_active;
                leg_gain <= preset_entry ? preset_band[6:5] : PARK_LEG;
                cap_gain <= preset_entry ? preset_band[4:0] : MID_CAP;
                trim_needed <= !preset_entry;
                if (preset_entry) begin
                  slope <= preset_slope;
                  legratio <= preset_legratio;
                  calibrated <= 1'b1;
                  jobs <= 5'b10000;
                end
                step <= WAIT;
              end
              default:
                if (delivered) begin
                  step <= ISSUE;
                  if (preset_entry) begin
                    state <= ALIGN;
                    sync <= 1'b1;
                  end else begin
                    state <= LEGSEL;
                  end
                end
            endcase

          LEGSEL:
            case (step)
              ISSUE: begin
                issue <= 1'b1;
                tag <= tag + 1'b1;
                command <= word(IDLE_MODE, OP_LEGS, 1'b0, tag + 1'b1, '0, CODE_BITS'(32),
                                preset_gain);
                step <= WAIT;
              end
              default:
                if (op_done) begin
                  state <= SEARCH;
                  step <= ISSUE;
                  work_leg <= nearest_leg;
                  jobs[2:0] <= 3'b111;
                end
            endcase

          SEARCH:
            case (step)
              ISSUE: begin
                issue <= 1'b1;
                tag <= tag + 1'b1;
                command <= word(IDLE_MODE, OP_SEARCH, 1'b1, tag + 1'b1, {work_leg, 5'd0},
                                CODE_BITS'(32), preset_gain);
                recounted <= 1'b0;
                step <= WAIT;
              end
              // the slope needs only the first two windows, 8 codes apart
              WAIT: begin
                if (result_event && window_index == 3'd1) jobs[3] <= 1'b1;
                if (op_done) step <= DIVIDE;
              end
              // the slope's share of a cap step can follow in the background
              DIVIDE:
                if (jobs[3:0] == 0 && !(job_running && job_index != 3'd4)) step <= CHOOSE;
              CHOOSE:
                if (!recounted && (pinned_fast || pinned_slow)) begin
                  state <= CALFAIL;
                  step <= ISSUE;
                  cal_fail <= 1'b1;
                  cause <= CAUSE_NO_BAND;
                end else if (!recounted && tied) begin
                  issue <= 1'b1;
                  tag <= tag + 1'b1;
                  command <= word(IDLE_MODE, OP_COUNT, 1'b1, tag + 1'b1, {work_leg, pass_code},
                                  CODE_BITS'(32), preset_gain);
                  command.half <= 1'b0;
                  tie_code <= pass_code;
                  low_sum <= {1'b0, pass_count};
                  high_sum <= {1'b0, fail_count};
                  step <= RECOUNT;
                end else begin
                  issue <= 1'b1;
                  command <= word(LOAD_MODE, OP_NONE, 1'b0, tag, {work_leg, search_code},
                                  fine_preset, preset_gain);
                  chosen_code <= search_code;
                  calibrated <= 1'b1;
                  n_gain <= n_active;
                  leg_gain <= work_leg;
                  cap_gain <= search_code;
                  step <= LOADING;
                end

              // the lower code, then the upper, for 32 cycles each
              RECOUNT:
                if (op_done) begin
                  low_sum <= low_sum + {1'b0, first_count};
                  high_sum <= high_sum + {1'b0, second_count};
                  recounted <= 1'b1;
                  step <= CHOOSE;
                end
              default:
                if (delivered) begin
                  state <= ALIGN;
                  sync <= 1'b1;
                end
            endcase

          ALIGN:
            if (hold_count == ($bits(hold_count))'(ALIGN_HOLD - 1)) begin
              state <= ACQUIRE;
              step <= WAIT;
              sync <= 1'b0;
              issue <= 1'b1;
              command.mode <= resume_entry ? TRACK_MODE
                              : trim_needed ? ACQUIRE_MODE : ACQUIRE_MODE | LONG_GEAR;
              command.op <= OP_NONE;
              command.kp <= kp;
              command.ki <= ki;
            end

          ACQUIRE:
            if (delivered && trim_needed && settled) begin
              state <= TRIM;
              issue <= 1'b1;
              command.mode <= TRIM_MODE;
            end else if (delivered && !trim_needed && locked) begin
              state <= LOCKED;
              issue <= 1'b1;
              command.mode <= LOCKED_MODE;
              relocking <= 1'b0;
              retry <= 1'b0;
              cap_gain <= report.band[4:0];
            end

          TRIM:
            if (trim_event) begin
              if (report.trim_rejected) begin
                state <= CALFAIL;
                step <= ISSUE;
                cal_fail <= 1'b1;
                cause <= CAUSE_TRIM;
              end else begin
                state <= ACQUIRE;
                trim_needed <= 1'b0;
                n_gain <= n_active;
                leg_gain <= work_leg;
                issue <= 1'b1;
                command.mode <= TRACK_MODE;
              end
            end

          LOCKED:
            if (lost) begin
              lol <= 1'b1;
              if (auto_relock) begin
                state <= RELOCK;
                step <= ISSUE;
                relocking <= 1'b1;
                retry <= 1'b0;
                timer <= '0;
                limit <= TIMER_BITS'(RELOCK_TIMEOUT);
              end
            end

          RELOCK:
            case (step)
              // count the code in use at the new N, with the fine code at mid bank
              ISSUE: begin
                issue <= 1'b1;
                tag <= tag + 1'b1;
                command <= word(LOAD_MODE, OP_COUNT, 1'b0, tag + 1'b1, report.band, CODE_BITS'(32),
                                report.gain);
                work_leg <= report.band[6:5];
                work_code <= report.band[4:0];
                cap_now <= report.band[4:0];
                moves <= '0;
                trim_needed <= 1'b0;
                resume_entry <= 1'b0;
                step <= WAIT;
              end

              WAIT:
                if (op_done) begin
                  work_count <= last_count;
                  step <= PREDICT;
                end

              // a prediction outside the bank moves one leg and counts there first
              PREDICT:
                if (predicted > NEAR_TOP && work_leg != 2'd3 && can_move) begin
                  work_count <= scaled_up;
                  work_leg <= work_leg + 1'b1;
                  moves <= moves + 1'b1;
                  moved_up <= 1'b1;
                  step <= MOVED;
                end else if (predicted < NEAR_BOTTOM && work_leg != 2'd0 && can_move) begin
                  work_count <= scaled_down;
                  work_leg <= work_leg - 1'b1;
                  moves <= moves + 1'b1;
                  moved_up <= 1'b0;
                  step <= MOVED;
                end else begin
                  issue <= 1'b1;
                  tag <= tag + 1'b1;
                  command.op <= OP_SEARCH;
                  command.wide <= 1'b0;
                  command.half <= 1'b0;
                  command.tag <= tag + 1'b1;
                  command.band <= {work_leg, narrow_base};
                  command.mode <= IDLE_MODE;
                  step <= CHOOSE;
                end

              // a prediction still beyond the bank the same way moves on at once
              MOVED:
                if (moved_up && predicted > SCALED_TOP && work_leg != 2'd3 && can_move) begin
                  work_count <= scaled_up;
                  work_leg <= work_leg + 1'b1;
                  moves <= moves + 1'b1;
                end else if (!moved_up && predicted < SCALED_BOTTOM && work_leg != 2'd0 && can_move) begin
                  work_count <= scaled_down;
                  work_leg <= work_leg - 1'b1;
                  moves <= moves + 1'b1;
                end else begin
                  issue <= 1'b1;
                  tag <= tag + 1'b1;
                  command.op <= OP_COUNT;
                  command.wide <= 1'b0;
                  command.half <= 1'b1;
                  command.tag <= tag + 1'b1;
                  command.band <= {work_leg, predicted_code};
                  command.mode <= IDLE_MODE;
                  work_code <= predicted_code;
                  step <= COUNTED;
                end

              COUNTED:
                if (op_done) begin
                  work_count <= last_count;
                  step <= PREDICT;
                end

              // narrow search done: take the nearest code, or try the adjacent leg
              CHOOSE:
                if (op_done) begin
                  if (pinned_slow && work_leg != 2'd3 && can_move) begin
                    moves <= moves + 1'b1;
                    moved_up <= 1'b1;
                    work_code <= nearest_code;
                    work_count <= scaled_up;
                    work_leg <= work_leg + 1'b1;
                    step <= MOVED;
                  end else if (pinned_fast && work_leg != 2'd0 && can_move) begin
                    moves <= moves + 1'b1;
                    moved_up <= 1'b0;
                    work_code <= nearest_code;
                    work_count <= scaled_down;
                    work_leg <= work_leg - 1'b1;
                    step <= MOVED;
                  end else begin
                    chosen_code <= nearest_code;
                    chosen_fine <= fine_preset;
                    work_gain <= gain_for_n;
                    gain_leg <= leg_gain;
                    step <= DRIFT;
                  end
                end

              DRIFT: begin
                work_gain <= gain_for_drift;
                step <= GAIN;
              end

              // gain times the ratio of N and the drift, then one leg ratio a cycle
              GAIN:
                if (gain_leg < work_leg) begin
                  work_gain <= scaled_up[8] ? 8'd255 : scaled_up[7:0];
                  gain_leg <= gain_leg + 1'b1;
                end else if (gain_leg > work_leg) begin
                  work_gain <= scaled_down[7:0];
                  gain_leg <= gain_leg - 1'b1;
                end else begin
                  issue <= 1'b1;
                  command <= word(LOAD_MODE, OP_NONE, 1'b0, tag, {work_leg, chosen_code},
                                  chosen_fine, (work_gain == 0) ? 8'd1 : work_gain);
                  n_gain <= n_active;
                  leg_gain <= work_leg;
                  cap_gain <= chosen_code;
                  step <= LOADING;
                end

              // the chosen band and fine preset must be in place before ALIGN
              default:
                if (delivered) begin
                  state <= ALIGN;
                  sync <= 1'b1;
                end
            endcase

          CALFAIL:
            if (step == ISSUE) begin
              issue <= 1'b1;
              command <= word(LOAD_MODE, OP_NONE, 1'b0, tag, {PARK_LEG, MID_CAP}, CODE_BITS'(32),
                              preset_gain);
              relocking <= 1'b0;
              sync <= 1'b0;
              step <= WAIT;
            end

          default: state <= OFF;
        endcase
      end

      hold_count <= (state == ALIGN) ? hold_count + 1'b1 : '0;
    end

endmodule
