// Shared encodings of the Fundax logic
package pll_pkg;

  // sequencer states, as read back in STATE
  typedef enum logic [3:0] {
    OFF     = 4'd0,
    START   = 4'd1,
    LEGSEL  = 4'd2,
    SEARCH  = 4'd3,
    ALIGN   = 4'd4,
    ACQUIRE = 4'd5,
    TRIM    = 4'd6,
    LOCKED  = 4'd7,
    RELOCK  = 4'd8,
    CALFAIL = 4'd9
  } state_t;

  // calibration failure causes, as read back in STATUS
  typedef enum logic [1:0] {
    CAUSE_NO_BAND = 2'd0,
    CAUSE_TRIM    = 2'd1,
    CAUSE_NO_CKR  = 2'd2,
    CAUSE_TIMEOUT = 2'd3
  } cause_t;

  // band_count operations
  typedef enum logic [1:0] {
    OP_NONE   = 2'd0,
    OP_COUNT  = 2'd1,
    OP_SEARCH = 2'd2,
    OP_LEGS   = 2'd3
  } op_t;

  // datapath mode bits, sent from REFB to CKR
  localparam int MODE_BITS = 8;
  localparam int MODE_LOAD = 0;
  localparam int MODE_RUN = 1;
  localparam int MODE_GEAR = 2;
  localparam int MODE_DETECT = 3;
  localparam int MODE_ARM = 4;
  localparam int MODE_TRIM = 5;
  localparam int MODE_STEP = 6;
  localparam int MODE_LONG = 7;

  // field widths
  localparam int BAND_BITS = 7;
  localparam int CODE_BITS = 7;
  localparam int GAIN_BITS = 8;
  localparam int KP_BITS = 7;
  localparam int KI_BITS = 6;
  localparam int ERROR_BITS = 5;
  localparam int COUNT_BITS = 9;
  localparam int CARRY_BITS = 9;
  localparam int FINE_CELLS = 64;

  // band counts: 7 PCLK periods a reference cycle at lock, over a 32-cycle window
  localparam int COUNT_WINDOW = 32;
  localparam logic [COUNT_BITS-1:0] TARGET = COUNT_BITS'(7 * COUNT_WINDOW);

  // register addresses
  localparam logic [3:0] ADDR_CTRL = 4'h0;
  localparam logic [3:0] ADDR_NDIV = 4'h1;
  localparam logic [3:0] ADDR_BAND = 4'h2;
  localparam logic [3:0] ADDR_FINE = 4'h3;
  localparam logic [3:0] ADDR_GAIN = 4'h4;
  localparam logic [3:0] ADDR_SLOPE = 4'h5;
  localparam logic [3:0] ADDR_LEGRATIO0 = 4'h6;
  localparam logic [3:0] ADDR_LEGRATIO1 = 4'h7;
  localparam logic [3:0] ADDR_LEGRATIO2 = 4'h8;
  localparam logic [3:0] ADDR_KP = 4'h9;
  localparam logic [3:0] ADDR_KI = 4'hA;
  localparam logic [3:0] ADDR_STATUS = 4'hB;
  localparam logic [3:0] ADDR_STATE = 4'hC;

  // register reset values
  localparam logic [4:0] NDIV_DEFAULT = 5'd16;
  localparam logic [BAND_BITS-1:0] BAND_DEFAULT = 7'd48;
  localparam logic [CODE_BITS-1:0] FINE_DEFAULT = 7'd32;
  localparam logic [GAIN_BITS-1:0] GAIN_DEFAULT = 8'd64;
  localparam logic [7:0] SLOPE_DEFAULT = 8'd60;
  localparam logic [7:0] LEGRATIO_DEFAULT = 8'd48;
  localparam logic [KP_BITS-1:0] KP_DEFAULT = 7'd17;
  localparam logic [KI_BITS-1:0] KI_DEFAULT = 6'd16;

  // park band of CALFAIL and the band that START enables
  localparam logic [1:0] PARK_LEG = 2'd1;
  localparam logic [4:0] MID_CAP = 5'd16;

  // fine codes per cap code in 1/16, until LOCKED measures it
  localparam logic [CARRY_BITS-1:0] CARRY_DEFAULT = 9'd288;

  // word from REFB to CKR
  typedef struct packed {
    logic [MODE_BITS-1:0] mode;
    op_t                  op;
    logic                 wide;
    logic                 half;
    logic [1:0]           tag;
    logic [BAND_BITS-1:0] band;
    logic [CODE_BITS-1:0] fine;
    logic [GAIN_BITS-1:0] gain;
    logic [KP_BITS-1:0]   kp;
    logic [KI_BITS-1:0]   ki;
  } command_t;

  // word from CKR to REFB, sent again whenever the crossing is free
  typedef struct packed {
    logic                  result_toggle;
    logic [1:0]            result_tag;
    logic [BAND_BITS-1:0]  result_band;
    logic [COUNT_BITS-1:0] result_count;
    logic                  done_toggle;
    logic                  trim_toggle;
    logic                  trim_rejected;
    logic [BAND_BITS-1:0]  band;
    logic [CODE_BITS-1:0]  fine;
    logic [GAIN_BITS-1:0]  gain;
    logic [CARRY_BITS-1:0] carry;
  } report_t;

endpackage
