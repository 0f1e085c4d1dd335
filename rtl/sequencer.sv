// Start-up sequencer on REFB.
// From OFF it enables the ring and keeps the divider running so that CKR comes
// up, then loads the preset codes into the datapath. ALIGN holds the divider by
// sync for a few cycles and releases it on a REFB edge, which puts the first DIV
// edge near the TDC's mid-code, and ACQUIRE runs the filter with its gear until
// the lock window closes. With resume set (the warm start after a stored
// calibration) ALIGN goes straight into tracking with the loaded gain and the gear
// off. Every datapath mode goes through the request and acknowledge crossing, and
// a state waits for delivery before it relies on it.
module sequencer
  import pll_pkg::*;
#(
  parameter int ALIGN_HOLD = 2
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 enable,
  input  logic                 preset,
  input  logic                 resume,
  input  logic                 ready,
  input  logic                 locked,
  output logic                 send,
  output logic [MODE_BITS-1:0] mode_next,
  output logic                 en,
  output logic                 sync,
  output state_t               state
);

  localparam logic [MODE_BITS-1:0] IDLE_MODE = '0;
  localparam logic [MODE_BITS-1:0] LOAD_MODE = MODE_BITS'(1) << MODE_LOAD;
  localparam logic [MODE_BITS-1:0] TRACK_MODE =
      (MODE_BITS'(1) << MODE_RUN) | (MODE_BITS'(1) << MODE_DETECT);
  localparam logic [MODE_BITS-1:0] ACQUIRE_MODE = TRACK_MODE | (MODE_BITS'(1) << MODE_GEAR);

  state_t state_next;
  logic [MODE_BITS-1:0] mode;
  logic en_next;
  logic sync_next;
  logic pending;
  logic waiting;
  logic delivered;
  logic [$clog2(ALIGN_HOLD+1)-1:0] hold_count;

  // A new mode is sent on the edge that sets it, so the datapath sees it one
  // cycle sooner than if it waited in pending.
  assign waiting = pending || (mode_next != mode);
  assign send = waiting && ready;
  assign delivered = !pending && ready;

  always_comb begin
    state_next = state;
    mode_next = mode;
    en_next = en;
    sync_next = sync;

    if (!enable) begin
      state_next = OFF;
      mode_next = IDLE_MODE;
      en_next = 1'b0;
      sync_next = 1'b1;
    end else begin
      case (state)
        OFF:
          if (preset) begin
            state_next = START;
            mode_next = LOAD_MODE;
            en_next = 1'b1;
            sync_next = 1'b0;
          end

        // the divider must run here, because CKR needs PCLK
        START:
          if (delivered) begin
            state_next = ALIGN;
            sync_next = 1'b1;
          end

        ALIGN:
          if (hold_count == ($bits(hold_count))'(ALIGN_HOLD - 1)) begin
            state_next = ACQUIRE;
            mode_next = resume ? TRACK_MODE : ACQUIRE_MODE;
            sync_next = 1'b0;
          end

        ACQUIRE:
          if (delivered && locked) begin
            state_next = LOCKED;
            mode_next = mode | (MODE_BITS'(1) << MODE_ARM);
          end

        LOCKED: ;

        default: begin
          state_next = OFF;
          mode_next = IDLE_MODE;
          en_next = 1'b0;
          sync_next = 1'b1;
        end
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      mode <= IDLE_MODE;
      pending <= 1'b0;
      en <= 1'b0;
      sync <= 1'b1;
      hold_count <= '0;
    end else begin
      state <= state_next;
      mode <= mode_next;
      pending <= waiting && !ready;
      en <= en_next;
      sync <= sync_next;
      hold_count <= (state == ALIGN) ? hold_count + 1'b1 : '0;
    end

endmodule
