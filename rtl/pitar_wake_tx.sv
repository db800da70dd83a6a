// Wake-up and retrain sequencer of the TX die. A wake starts the forwarded clock,
// sends PRBS7 on every lane while the RX die scans, takes the bad-lane mask from the
// sideband, applies it to the lane map, sends the framing sequence for a fixed time and
// then data. Idle stops the clock and the lanes but keeps the mask. A missing mask, a
// map with too many bad lanes or an error reported by the RX die ends in an error
// state that holds its cause.
module pitar_wake_tx #(
  parameter int LANES         = 18,
  parameter int CLOCK_WORDS   = 16,
  // The RX die may first wait for a scan left by an aborted wake and then scan at
  // the largest legal registers itself, each up to 252 codes of 510 words, and it
  // reports its own failures over the sideband. The mask wait outlasts both scans
  // with room for detection and the frame.
  parameter int MASK_TIMEOUT  = 2 * ((128 + 4 * (2 * 15 + 1)) * (255 + 255) + 64) + 2048,
  parameter int FRAMING_WORDS = 128,
  // off time after an error or an aborted wake, longer than two sideband frames
  parameter int QUIET_WORDS   = 512
) (
  input  logic             clk,
  input  logic             rstb,
  input  logic             link_enable,

  output logic             clock_enable,
  // lane pattern: 0 idle, 1 PRBS7, 2 framing sequence, 4 data
  output logic [2:0]       pattern,
  output logic             prbs_load,

  output logic [LANES-1:0] mask,
  input  logic             map_error,

  // sideband
  output logic             send,
  output logic [2:0]       send_type,
  output logic [17:0]      send_payload,
  input  logic             send_busy,
  input  logic             message,
  input  logic [2:0]       message_type,
  input  logic [17:0]      message_payload,

  output logic [3:0]       state_code,
  output logic [3:0]       error_cause,
  output logic             link_up
);

  localparam logic [2:0] PATTERN_IDLE    = 3'd0;
  localparam logic [2:0] PATTERN_PRBS    = 3'd1;
  localparam logic [2:0] PATTERN_FRAMING = 3'd2;
  localparam logic [2:0] PATTERN_DATA    = 3'd4;

  // message types and error causes shared with the RX die
  localparam logic [2:0] MESSAGE_MASK  = 3'd1;
  localparam logic [2:0] MESSAGE_STATE = 3'd2;

  localparam logic [3:0] CAUSE_NONE         = 4'd0;
  localparam logic [3:0] CAUSE_LANES        = 4'd3;
  localparam logic [3:0] CAUSE_MASK_TIMEOUT = 4'd5;
  localparam logic [3:0] CAUSE_PEER         = 4'd6;

  typedef enum logic [3:0] {
    OFF     = 4'd0,
    CLOCK   = 4'd1,
    PRBS    = 4'd2,
    APPLY   = 4'd3,
    FRAMING = 4'd4,
    DATA    = 4'd5,
    IDLE    = 4'd6,
    ERROR   = 4'd7
  } state_t;

  localparam int TIMER_BITS = $clog2(MASK_TIMEOUT + 1);

  state_t                state;
  logic [TIMER_BITS-1:0] timer;
  logic        report;
  logic [15:0] quiet;
  logic        waking;
  logic        mask_message;
  logic        peer_error;
  logic        unused_payload;

  assign state_code   = state;
  assign link_up      = (state == DATA);
  assign clock_enable = (state == CLOCK) || (state == PRBS) || (state == APPLY)
                     || (state == FRAMING) || (state == DATA);
  assign waking       = (state == CLOCK) || (state == PRBS) || (state == APPLY) || (state == FRAMING);

  assign mask_message = message && (message_type == MESSAGE_MASK);
  assign peer_error   = message && (message_type == MESSAGE_STATE)
                     && (message_payload[7:4] != CAUSE_NONE) && (waking || state == DATA);
  assign unused_payload = ^message_payload[17:8];

  always_comb begin
    case (state)
      PRBS, APPLY: pattern = PATTERN_PRBS;
      FRAMING:     pattern = PATTERN_FRAMING;
      DATA:        pattern = PATTERN_DATA;
      default:     pattern = PATTERN_IDLE;
    endcase
  end

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      state        <= OFF;
      timer        <= '0;
      quiet        <= '0;
      report       <= 1'b0;
      prbs_load    <= 1'b0;
      mask         <= '0;
      error_cause  <= CAUSE_NONE;
      send         <= 1'b0;
      send_type    <= '0;
      send_payload <= '0;
    end else begin
      timer     <= timer + 1'b1;
      quiet     <= (quiet == '0) ? quiet : quiet - 16'd1;
      prbs_load <= 1'b0;
      send      <= 1'b0;

      case (state)
        OFF, IDLE: begin
          if (link_enable && quiet == '0) begin
            state       <= CLOCK;
            timer       <= '0;
            error_cause <= CAUSE_NONE;
          end
        end

        CLOCK: begin
          if (timer == TIMER_BITS'(CLOCK_WORDS)) begin
            state     <= PRBS;
            timer     <= '0;
            prbs_load <= 1'b1;
          end
        end

        PRBS: begin
          if (mask_message) begin
            state <= APPLY;
            mask  <= message_payload[LANES-1:0];
          end else if (timer == TIMER_BITS'(MASK_TIMEOUT)) begin
            state       <= ERROR;
            error_cause <= CAUSE_MASK_TIMEOUT;
            report      <= 1'b1;
          end
        end

        // the lane map of the new mask is settled one cycle later
        APPLY: begin
          timer <= '0;
          if (map_error) begin
            state       <= ERROR;
            error_cause <= CAUSE_LANES;
          end else begin
            state <= FRAMING;
          end
        end

        FRAMING: begin
          if (timer == TIMER_BITS'(FRAMING_WORDS - 1))
            state <= DATA;
        end

        DATA: begin
          if (!link_enable)
            state <= IDLE;
        end

        ERROR: begin
          if (!link_enable && !report && !send_busy) begin
            state <= OFF;
            quiet <= 16'(QUIET_WORDS);
          end
        end

        default: state <= OFF;
      endcase

      // an error reported by the RX die ends any wake, and so does a dropped enable
      if (peer_error) begin
        state       <= ERROR;
        error_cause <= CAUSE_PEER;
      end else if (waking && !link_enable) begin
        state <= OFF;
        quiet <= 16'(QUIET_WORDS);
      end

      // a state report goes out once the sideband is free
      if (report && !send_busy) begin
        report       <= 1'b0;
        send         <= 1'b1;
        send_type    <= MESSAGE_STATE;
        send_payload <= {10'd0, error_cause, 4'(state)};
      end
    end
  end

endmodule
