// Wake-up and retrain sequencer of the RX die, on the die's own word clock. It counts
// the forwarded clock's /8 against that clock and, once the count is steady, releases
// clk_rx, then the lane dividers, lets the clock settle and scans all lanes at once,
// sends the bad-lane mask, applies the lane map and waits for word alignment. Idle
// squelches the clock and holds the dividers in reset but keeps codes, edges and the
// map, so the next wake is a quick retrain. Every wait has a time-out into an error
// state whose cause stays readable, and a forwarded clock lost after detection ends
// every state in that error.
module pitar_wake_rx #(
  parameter int LANES          = 18,
  // clock-present count, in word clocks
  parameter int DETECT_WINDOW  = 32,
  parameter int DETECT_STEADY  = 4,
  parameter int DETECT_TIMEOUT = 1000,
  // en to lane divider release, and clk_rx settling after a cold or a quick wake
  parameter int RESET_DELAY    = 16,
  parameter int COLD_SETTLE    = 230,
  parameter int QUICK_SETTLE   = 16,
  parameter int ALIGN_TIMEOUT  = 500,
  // off time after an error or an aborted wake, longer than two sideband frames
  parameter int QUIET_WORDS    = 512,
  // The slices sit behind port registers: one out of this block, one into the slice,
  // one out of it and one back in. Starts wait until no lane has been busy for longer
  // than that round trip, the slice's start-to-busy cycle and its toggle's lag behind
  // busy.
  parameter int PORT_ROUND_TRIP  = 4,
  parameter int BUSY_QUIET_WORDS = 8,
  // words the slice's longest scan takes beyond its codes
  parameter int SLICE_OVERHEAD   = 16
) (
  input  logic             clk,
  input  logic             rstb,
  input  logic             link_enable,

  // forwarded clock divided by 8, asynchronous to clk, with its own reset release
  input  logic             div8,
  input  logic             div8_rstb,
  output logic             detect_rstb,
  output logic             clock_enable,
  output logic             lane_rstb,
  output logic [7:0]       clock_count,

  // phase scans; each lane's done toggle flips once a scan, retrain or forced code ends
  output logic [LANES-1:0] scan_start,
  output logic [LANES-1:0] scan_retrain,
  input  logic [LANES-1:0] scan_busy,
  input  logic [LANES-1:0] done_toggle,
  input  logic [LANES-1:0] lane_bad,
  output logic [LANES-1:0] lane_finished,
  input  logic [7:0]       settle_words,
  input  logic [7:0]       window_words,
  input  logic [3:0]       track_width,

  // lane map
  input  logic             force_mask_enable,
  input  logic [LANES-1:0] force_mask,
  output logic [LANES-1:0] mask,
  input  logic             map_error,

  // word alignment
  output logic             align_start,
  input  logic             align_done,
  input  logic             align_error,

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
  output logic             link_up,
  output logic             retraining
);

  // message types and error causes shared with the TX die
  localparam logic [2:0] MESSAGE_MASK  = 3'd1;
  localparam logic [2:0] MESSAGE_STATE = 3'd2;

  localparam logic [3:0] CAUSE_NONE          = 4'd0;
  localparam logic [3:0] CAUSE_CLOCK_TIMEOUT = 4'd1;
  localparam logic [3:0] CAUSE_SCAN_TIMEOUT  = 4'd2;
  localparam logic [3:0] CAUSE_LANES         = 4'd3;
  localparam logic [3:0] CAUSE_ALIGN_TIMEOUT = 4'd4;
  localparam logic [3:0] CAUSE_PEER          = 4'd6;
  localparam logic [3:0] CAUSE_CLOCK_LOST    = 4'd7;

  // The longest legal scan is a retrain that tracks both edges, moves one pitch over
  // and tracks again (four windows of 2 x track + 1 codes), then falls back to a full
  // scan of 128 codes, each code settle + window words. The timer is as wide as that
  // scan at the largest register values (settle 255, window 255, track 15), so no
  // register set can overflow it.
  localparam int SCAN_OVERHEAD = SLICE_OVERHEAD + PORT_ROUND_TRIP;
  localparam int LONGEST_SCAN  = (128 + 4 * (2 * 15 + 1)) * (255 + 255) + SCAN_OVERHEAD;
  localparam int TIMER_BITS    = $clog2(LONGEST_SCAN + 1);

  typedef enum logic [3:0] {
    OFF    = 4'd0,
    DETECT = 4'd1,
    ENABLE = 4'd2,
    SETTLE = 4'd3,
    SCAN   = 4'd4,
    MASK   = 4'd5,
    ALIGN  = 4'd6,
    DATA   = 4'd7,
    IDLE   = 4'd8,
    ERROR  = 4'd9
  } state_t;

  state_t                state;
  logic [TIMER_BITS-1:0] timer;
  logic [TIMER_BITS-1:0] scan_timeout;
  logic                  kept;
  logic                  report;
  logic [15:0]           quiet;
  logic                  waking;
  logic                  detected;
  logic                  peer_error;
  logic                  unused_payload;

  assign waking = (state != OFF) && (state != IDLE) && (state != ERROR) && (state != DATA);
  assign detected = (state == ENABLE) || (state == SETTLE) || (state == SCAN) || (state == MASK)
                 || (state == ALIGN) || (state == DATA);
  assign peer_error = message && (message_type == MESSAGE_STATE)
                   && (message_payload[7:4] != CAUSE_NONE) && (waking || state == DATA);
  assign unused_payload = ^{message_payload[17:8], message_payload[3:0]};

  // scan time-out, (128 + 4 x (2 x track + 1)) x (settle + window) + overhead
  logic [7:0] scan_codes;
  logic [8:0] code_words;

  assign scan_codes = 8'd132 + {1'b0, track_width, 3'b000};
  assign code_words = {1'b0, settle_words} + {1'b0, window_words};

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb)
      scan_timeout <= '0;
    else
      scan_timeout <= TIMER_BITS'(scan_codes) * TIMER_BITS'(code_words) + TIMER_BITS'(SCAN_OVERHEAD);
  end

  // clock-present count

  // A Gray counter on div8 crosses into clk word by word. The two clocks have the
  // same frequency, so sampling div8 itself would alias to a constant level.
  logic [3:0] div_gray;
  logic [3:0] gray_meta;
  logic [3:0] gray_sync;
  logic [3:0] count_now;
  logic [3:0] count_last;
  logic [3:0] count_step;
  logic [8:0] window_total;
  logic [7:0] window_word;
  logic       window_end;
  logic       window_good;
  logic [2:0] steady;
  logic [1:0] missing;
  logic       clock_steady;
  logic       clock_lost;

  function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
    logic [3:0] binary;
    binary[3] = gray[3];
    for (int i = 2; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  always_ff @(posedge div8 or negedge div8_rstb) begin
    if (!div8_rstb)
      div_gray <= '0;
    else
      div_gray <= (gray_to_binary(div_gray) + 4'd1) ^ ((gray_to_binary(div_gray) + 4'd1) >> 1);
  end

  assign count_now    = gray_to_binary(gray_sync);
  assign count_step   = count_now - count_last;
  assign window_end   = (window_word == 8'(DETECT_WINDOW - 1));
  assign window_good  = (window_total + 9'(count_step) + 9'd1 >= 9'(DETECT_WINDOW))
                     && (window_total + 9'(count_step) <= 9'(DETECT_WINDOW + 1));
  assign clock_steady = (steady == 3'(DETECT_STEADY));
  assign clock_lost   = (missing == 2'd2);

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      gray_meta    <= '0;
      gray_sync    <= '0;
      count_last   <= '0;
      window_total <= '0;
      window_word  <= '0;
      clock_count  <= '0;
      steady       <= '0;
      missing      <= '0;
    end else begin
      gray_meta  <= div_gray;
      gray_sync  <= gray_meta;
      count_last <= count_now;
      if (window_end) begin
        window_word  <= '0;
        window_total <= '0;
        clock_count  <= (window_total + 9'(count_step) > 9'd255) ? 8'd255
                                                                 : 8'(window_total + 9'(count_step));
        steady       <= !window_good ? 3'd0 : (clock_steady ? steady : steady + 3'd1);
        missing      <= window_good ? 2'd0 : (clock_lost ? missing : missing + 2'd1);
      end else begin
        window_word  <= window_word + 8'd1;
        window_total <= (window_total > 9'd255) ? window_total : window_total + 9'(count_step);
      end
    end
  end

  // scan handshake

  // A lane has finished when its done toggle differs from its value when the start
  // went out. Busy only tells that no old scan can still toggle: the start waits
  // until no lane has been busy for BUSY_QUIET_WORDS.
  logic [LANES-1:0] started;
  logic [LANES-1:0] toggle_at_start;
  logic [LANES-1:0] finished;
  logic [7:0]       busy_quiet;
  logic             lanes_quiet;

  assign finished      = (done_toggle ^ toggle_at_start) & started;
  assign lanes_quiet   = (busy_quiet >= 8'(BUSY_QUIET_WORDS));
  assign lane_finished = finished;

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb)
      busy_quiet <= '0;
    else if (scan_busy != '0 || scan_start != '0 || scan_retrain != '0)
      busy_quiet <= '0;
    else if (!lanes_quiet)
      busy_quiet <= busy_quiet + 8'd1;
  end

  // sequence
  logic             aligning;
  logic [LANES-1:0] next_mask;

  assign next_mask  = force_mask_enable ? force_mask : lane_bad;
  assign state_code = state;
  assign link_up    = (state == DATA);

  assign detect_rstb  = (state != OFF) && (state != IDLE) && (state != ERROR);
  assign clock_enable = detect_rstb && (state != DETECT);

  always_ff @(posedge clk or negedge rstb) begin
    if (!rstb) begin
      state           <= OFF;
      timer           <= '0;
      quiet           <= '0;
      kept            <= 1'b0;
      retraining      <= 1'b0;
      report          <= 1'b0;
      lane_rstb       <= 1'b0;
      scan_start      <= '0;
      scan_retrain    <= '0;
      started         <= '0;
      toggle_at_start <= '0;
      aligning        <= 1'b0;
      mask            <= '0;
      align_start     <= 1'b0;
      error_cause     <= CAUSE_NONE;
      send            <= 1'b0;
      send_type       <= '0;
      send_payload    <= '0;
    end else begin
      timer        <= timer + 1'b1;
      quiet        <= (quiet == '0) ? quiet : quiet - 16'd1;
      scan_start   <= '0;
      scan_retrain <= '0;
      align_start  <= 1'b0;
      send         <= 1'b0;

      case (state)
        OFF, IDLE: begin
          lane_rstb <= 1'b0;
          if (link_enable && quiet == '0) begin
            state       <= DETECT;
            timer       <= '0;
            retraining  <= kept;
            error_cause <= CAUSE_NONE;
          end
        end

        DETECT: begin
          if (clock_steady) begin
            state <= ENABLE;
            timer <= '0;
          end else if (timer == TIMER_BITS'(DETECT_TIMEOUT)) begin
            state       <= ERROR;
            error_cause <= CAUSE_CLOCK_TIMEOUT;
            report      <= 1'b1;
          end
        end

        ENABLE: begin
          if (timer == TIMER_BITS'(RESET_DELAY)) begin
            state     <= SETTLE;
            timer     <= '0;
            lane_rstb <= 1'b1;
          end
        end

        // A scan left running by an aborted wake would ignore the start and could
        // toggle into the new wait, so it must have ended first.
        SETTLE: begin
          if (timer >= TIMER_BITS'(retraining ? QUICK_SETTLE : COLD_SETTLE) && lanes_quiet) begin
            state           <= SCAN;
            timer           <= '0;
            toggle_at_start <= done_toggle;
            // lanes already steered out keep their verdict in a quick retrain
            if (retraining) begin
              scan_retrain <= ~lane_bad;
              started      <= ~lane_bad;
            end else begin
              scan_start <= '1;
              started    <= '1;
            end
          end else if (timer == scan_timeout) begin
            state       <= ERROR;
            error_cause <= CAUSE_SCAN_TIMEOUT;
            report      <= 1'b1;
          end
        end

        SCAN: begin
          if (finished == started) begin
            state <= MASK;
            timer <= '0;
            mask  <= next_mask;
          end else if (timer == scan_timeout) begin
            state       <= ERROR;
            error_cause <= CAUSE_SCAN_TIMEOUT;
            report      <= 1'b1;
          end
        end

        // The mask goes out even when the map fails, so that the TX die stops too.
        MASK: begin
          if (!send_busy) begin
            send         <= 1'b1;
            send_type    <= MESSAGE_MASK;
            send_payload <= 18'(mask);
            if (map_error) begin
              state       <= ERROR;
              error_cause <= CAUSE_LANES;
            end else begin
              state       <= ALIGN;
              align_start <= 1'b1;
              aligning    <= 1'b0;
            end
          end else if (timer == TIMER_BITS'(ALIGN_TIMEOUT)) begin
            state       <= ERROR;
            error_cause <= CAUSE_ALIGN_TIMEOUT;
            report      <= 1'b1;
          end
        end

        // The aligner's done and error hold the last result until it has taken the
        // start, so they are read from the second cycle on. The TX die sends the
        // framing sequence only once the mask has reached it, and the aligner's own
        // search must outlast that trip.
        ALIGN: begin
          aligning <= 1'b1;
          if (aligning && align_done) begin
            state  <= DATA;
            kept   <= 1'b1;
            report <= 1'b1;
          end else if ((aligning && align_error) || timer == TIMER_BITS'(ALIGN_TIMEOUT)) begin
            state       <= ERROR;
            error_cause <= CAUSE_ALIGN_TIMEOUT;
            report      <= 1'b1;
          end
        end

        DATA: begin
          if (!link_enable) begin
            state     <= IDLE;
            lane_rstb <= 1'b0;
          end
        end

        ERROR: begin
          lane_rstb <= 1'b0;
          kept      <= 1'b0;
          if (!link_enable && !report && !send_busy) begin
            state <= OFF;
            quiet <= 16'(QUIET_WORDS);
          end
        end

        default: state <= OFF;
      endcase

      // A clock lost after detection wins over whatever the state waits for, since
      // the scans, the map and the aligner would all fail on it. A dropped enable
      // stops the clock on purpose and is handled below.
      if (detected && link_enable && clock_lost) begin
        state       <= ERROR;
        error_cause <= CAUSE_CLOCK_LOST;
        report      <= 1'b1;
        lane_rstb   <= 1'b0;
      end

      // an error reported by the TX die ends any wake, and so does a dropped enable
      if (peer_error) begin
        state       <= ERROR;
        error_cause <= CAUSE_PEER;
        lane_rstb   <= 1'b0;
      end else if (waking && !link_enable) begin
        state     <= OFF;
        quiet     <= 16'(QUIET_WORDS);
        lane_rstb <= 1'b0;
        kept      <= 1'b0;
      end

      // a state report goes out once the sideband is free
      if (report && !send_busy && state != MASK) begin
        report       <= 1'b0;
        send         <= 1'b1;
        send_type    <= MESSAGE_STATE;
        send_payload <= {10'd0, error_cause, 4'(state)};
      end
    end
  end

endmodule
