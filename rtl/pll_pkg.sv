// Shared encodings of the Fundax logic
package pll_pkg;

  // sequencer states, as read back in STATUS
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

  // datapath mode bits, sent from REFB to CKR
  localparam int MODE_BITS = 5;
  localparam int MODE_LOAD = 0;
  localparam int MODE_RUN = 1;
  localparam int MODE_GEAR = 2;
  localparam int MODE_DETECT = 3;
  localparam int MODE_ARM = 4;

  // field widths
  localparam int BAND_BITS = 7;
  localparam int CODE_BITS = 7;
  localparam int GAIN_BITS = 8;
  localparam int KP_BITS = 7;
  localparam int KI_BITS = 6;
  localparam int ERROR_BITS = 5;
  localparam int FINE_CELLS = 64;

endpackage
